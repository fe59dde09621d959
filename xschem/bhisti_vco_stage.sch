v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -60 -250 0 0 {name=p1 lab=vregp}
C {devices/ipin.sym} -60 250 0 0 {name=p2 lab=vregn}
C {devices/iopin.sym} -60 600 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 150 0 0 {name=MFPN L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {forward inverter, L for delay
and matching} 228 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -150 0 0 {name=MFPP L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W twice NMOS, own well at
vregp} 228 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1520 150 0 1 {name=MFNN L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {forward inverter, L for delay
and matching} 1478 178 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1520 -150 0 1 {name=MFNP L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W twice NMOS, own well at
vregp} 1478 -122 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 150 0 1 {name=MXPN L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupler, common-mode
loop gain below 1} 758 178 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -150 0 1 {name=MXPP L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross-coupler, same size as
forward} 758 -122 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 150 0 0 {name=MXNN L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupler, common-mode
loop gain below 1} 1028 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -150 0 0 {name=MXNP L=0.5 W=2 nf=1 mult=1 body=vregp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross-coupler, same size as
forward} 1028 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CRP model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
T {MIM load sets the period,
tracks Cref, 5.9 um for the
lighter restorer input} 705 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 500 0 0 {name=CWRP m=1 value=5f}
T {wire estimate} 1015 524 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CRN model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
T {MIM load sets the period,
tracks Cref, 5.9 um for the
lighter restorer input} 1605 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 500 0 0 {name=CWRN m=1 value=5f}
T {wire estimate} 1915 524 0 0 0.2 0.2 {}
C {devices/ipin.sym} -60 0 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -60 -340 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 2300 340 0 0 {name=p6 lab=outp}
C {devices/opin.sym} 2300 400 0 0 {name=p7 lab=outn}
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
N -60 -340 1580 -340 {}
N 1580 -340 1580 0 {}
N 1580 0 1540 0 {}
N 500 0 500 340 {}
N 500 340 600 340 {}
N 600 340 1000 340 {}
N 1000 340 2300 340 {}
N 1260 0 1260 400 {}
N 1260 400 1500 400 {}
N 1500 400 1900 400 {}
N 1900 400 2300 400 {}
N 600 340 600 470 {}
N 600 530 600 600 {}
N 1000 340 1000 470 {}
N 1000 530 1000 600 {}
N 1500 400 1500 470 {}
N 1500 530 1500 600 {}
N 1900 400 1900 470 {}
N 1900 530 1900 600 {}
N -60 -250 220 -250 {}
N 220 -250 780 -250 {}
N 780 -250 1020 -250 {}
N 1020 -250 1500 -250 {}
N -60 250 220 250 {}
N 220 250 780 250 {}
N 780 250 1020 250 {}
N 1020 250 1500 250 {}
N -60 600 600 600 {}
N 600 600 1000 600 {}
N 1000 600 1500 600 {}
N 1500 600 1900 600 {}
