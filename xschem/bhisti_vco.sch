v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring PMOS wells sit on vregp, so VDD reaches the ring only through the restorers.} -60 -620 0 0 0.3 0.3 {}
T {Each restorer compares the two nodes of one ring stage, so both ph edges are taken at the differential crossing.
ph4 to ph7 pass one inverter more than ph0 to ph3.} -60 -580 0 0 0.3 0.3 {}
T {The crossover stage is drawn out here rather than placed as bhisti_vco_stage, because its MFP0N is 10% wider.
netgen gives a flattened stage the default of a subcircuit parameter, so a width passed that way would not be checked.} -60 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 780 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 600 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -250 0 0 {name=p3 lab=vregp}
C {devices/ipin.sym} -60 250 0 0 {name=p4 lab=vregn}
C {devices/opin.sym} 560 870 0 0 {name=p5 lab=ph0}
C {devices/opin.sym} 1460 870 0 0 {name=p6 lab=ph1}
C {devices/opin.sym} 2360 870 0 0 {name=p7 lab=ph2}
C {devices/opin.sym} 3260 870 0 0 {name=p8 lab=ph3}
C {devices/opin.sym} 560 930 0 0 {name=p9 lab=ph4}
C {devices/opin.sym} 1460 930 0 0 {name=p10 lab=ph5}
C {devices/opin.sym} 2360 930 0 0 {name=p11 lab=ph6}
C {devices/opin.sym} 3260 930 0 0 {name=p12 lab=ph7}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 150 0 0 {name=MFP0N L=0.5 W=1.1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {10% wider than its twin,
breaks the symmetry at
start-up} 228 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -150 0 0 {name=MFP0P L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W twice NMOS, own well at
vregp} 228 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 150 0 1 {name=MFN0N L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {crossover stage inverter, L
for delay and matching} 1478 178 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1520 -150 0 1 {name=MFN0P L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W twice NMOS, own well at
vregp} 1478 -122 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 150 0 1 {name=MXP0N L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupler, common-mode
loop gain below 1} 758 178 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -150 0 1 {name=MXP0P L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross-coupler, same size as
forward} 758 -122 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 150 0 0 {name=MXN0N L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupler, common-mode
loop gain below 1} 1028 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -150 0 0 {name=MXN0P L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross-coupler, same size as
forward} 1028 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CRP0 model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
T {MIM load sets the period,
tracks Cref, 5.9 um for the
lighter restorer input} 705 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 500 0 0 {name=CWRP0 m=1 value=5f}
T {wire estimate} 1015 524 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CRN0 model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
T {MIM load sets the period,
tracks Cref, 5.9 um for the
lighter restorer input} 1605 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 500 0 0 {name=CWRN0 m=1 value=5f}
T {wire estimate} 1915 524 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l13 lab=rn3}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l14 lab=rp3}
C {devices/lab_wire.sym} 2200 340 0 0 {name=l15 lab=rp0}
C {devices/lab_wire.sym} 2200 400 0 0 {name=l16 lab=rn0}
C {bhisti_vco_stage.sym} 2500 370 0 0 {name=xstage1}
C {devices/lab_wire.sym} 2800 340 0 0 {name=l17 lab=rp1}
C {devices/lab_wire.sym} 2800 400 0 0 {name=l18 lab=rn1}
C {bhisti_vco_stage.sym} 3000 370 0 0 {name=xstage2}
C {devices/lab_wire.sym} 3300 340 0 0 {name=l19 lab=rp2}
C {devices/lab_wire.sym} 3300 400 0 0 {name=l20 lab=rn2}
C {bhisti_vco_stage.sym} 3500 370 0 0 {name=xstage3}
C {devices/lab_pin.sym} 3700 340 0 1 {name=l21 lab=rp3}
C {devices/lab_pin.sym} 3700 400 0 1 {name=l22 lab=rn3}
C {bhisti_vco_restorer.sym} 400 900 0 0 {name=xrestorer0}
C {devices/lab_pin.sym} 260 870 0 0 {name=l23 lab=rp0}
C {devices/lab_pin.sym} 260 930 0 0 {name=l24 lab=rn0}
C {bhisti_vco_restorer.sym} 1300 900 0 0 {name=xrestorer1}
C {devices/lab_pin.sym} 1160 870 0 0 {name=l25 lab=rn1}
C {devices/lab_pin.sym} 1160 930 0 0 {name=l26 lab=rp1}
C {bhisti_vco_restorer.sym} 2200 900 0 0 {name=xrestorer2}
C {devices/lab_pin.sym} 2060 870 0 0 {name=l27 lab=rp2}
C {devices/lab_pin.sym} 2060 930 0 0 {name=l28 lab=rn2}
C {bhisti_vco_restorer.sym} 3100 900 0 0 {name=xrestorer3}
C {devices/lab_pin.sym} 2960 870 0 0 {name=l29 lab=rn3}
C {devices/lab_pin.sym} 2960 930 0 0 {name=l30 lab=rp3}
N 180 -150 180 0 {}
N 180 0 180 150 {}
N 220 -120 220 0 {}
N 220 0 220 120 {}
N 220 -180 220 -250 {}
N 220 180 220 250 {}
N 820 -150 820 -40 {}
N 820 -40 820 150 {}
N 780 -120 780 0 {}
N 780 0 780 40 {}
N 780 40 780 120 {}
N 780 -180 780 -250 {}
N 780 180 780 250 {}
N 980 -150 980 40 {}
N 980 40 980 150 {}
N 1020 -120 1020 -40 {}
N 1020 -40 1020 0 {}
N 1020 0 1020 120 {}
N 1020 -180 1020 -250 {}
N 1020 180 1020 250 {}
N 1540 -150 1540 0 {}
N 1540 0 1540 150 {}
N 1500 -120 1500 0 {}
N 1500 0 1500 120 {}
N 1500 -180 1500 -250 {}
N 1500 180 1500 250 {}
N 220 0 500 0 {}
N 500 0 780 0 {}
N 1020 0 1260 0 {}
N 1260 0 1500 0 {}
N 820 -40 1020 -40 {}
N 980 40 780 40 {}
N -60 0 180 0 {}
N 40 -340 1580 -340 {}
N 1580 -340 1580 0 {}
N 1580 0 1540 0 {}
N 500 0 500 340 {}
N 500 340 600 340 {}
N 600 340 1000 340 {}
N 1000 340 2400 340 {}
N 1260 0 1260 400 {}
N 1260 400 1500 400 {}
N 1500 400 1900 400 {}
N 1900 400 2400 400 {}
N 600 340 600 470 {}
N 600 530 600 600 {}
N 1000 340 1000 470 {}
N 1000 530 1000 600 {}
N 1500 400 1500 470 {}
N 1500 530 1500 600 {}
N 1900 400 1900 470 {}
N 1900 530 1900 600 {}
N 2600 340 2900 340 {}
N 2600 400 2900 400 {}
N 3100 340 3400 340 {}
N 3100 400 3400 400 {}
N 3600 340 3700 340 {}
N 3600 400 3700 400 {}
N 300 870 260 870 {}
N 300 930 260 930 {}
N 500 870 560 870 {}
N 500 930 560 930 {}
N 400 780 400 820 {}
N 400 1020 400 980 {}
N 1200 870 1160 870 {}
N 1200 930 1160 930 {}
N 1400 870 1460 870 {}
N 1400 930 1460 930 {}
N 1300 780 1300 820 {}
N 1300 1020 1300 980 {}
N 2100 870 2060 870 {}
N 2100 930 2060 930 {}
N 2300 870 2360 870 {}
N 2300 930 2360 930 {}
N 2200 780 2200 820 {}
N 2200 1020 2200 980 {}
N 3000 870 2960 870 {}
N 3000 930 2960 930 {}
N 3200 870 3260 870 {}
N 3200 930 3260 930 {}
N 3100 780 3100 820 {}
N 3100 1020 3100 980 {}
N -60 -250 220 -250 {}
N 220 -250 780 -250 {}
N 780 -250 1020 -250 {}
N 1020 -250 1500 -250 {}
N -60 -250 -60 -400 {}
N -60 -400 2500 -400 {}
N 2500 -400 3000 -400 {}
N 3000 -400 3500 -400 {}
N 2500 -400 2500 290 {}
N 3000 -400 3000 290 {}
N 3500 -400 3500 290 {}
N -60 250 220 250 {}
N 220 250 780 250 {}
N 780 250 1020 250 {}
N 1020 250 1500 250 {}
N 1500 250 2300 250 {}
N 2300 250 2300 520 {}
N 2300 520 2480 520 {}
N 2480 520 2980 520 {}
N 2980 520 3480 520 {}
N 2480 520 2480 450 {}
N 2520 600 2520 450 {}
N 2980 520 2980 450 {}
N 3020 600 3020 450 {}
N 3480 520 3480 450 {}
N 3520 600 3520 450 {}
N -60 600 600 600 {}
N 600 600 1000 600 {}
N 1000 600 1500 600 {}
N 1500 600 1900 600 {}
N 1900 600 2520 600 {}
N 2520 600 3020 600 {}
N 3020 600 3520 600 {}
N 3520 600 3800 600 {}
N 3800 600 3800 1020 {}
N 3800 1020 3100 1020 {}
N 3100 1020 2200 1020 {}
N 2200 1020 1300 1020 {}
N 1300 1020 400 1020 {}
N -60 780 400 780 {}
N 400 780 1300 780 {}
N 1300 780 2200 780 {}
N 2200 780 3100 780 {}
