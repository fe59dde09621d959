v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta-multiplier reference with start-up and bias outputs} -200 -100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=ncas}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=pcas}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=vcmi}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pbias diode, W=4 L=2 sets the ratio of every pbias mirror} 40 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode holds the MN1 drain against VDD, small to keep pbias light} 40 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=ngate}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=ndrain}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8x MN2, the beta multiplier ratio} 40 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=ndrain}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=nsource}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=0.6 L=150 model=res_high_po spiceprefix=X mult=1}
T {sets IREF, Rref width so that IREF tracks Rref} 40 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l13 lab=nsource}
C {devices/lab_pin.sym} 0 630 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of MP1, L=2 for mirror accuracy} 540 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l18 lab=pdrain}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode holds the MP2 drain against VDD} 540 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l20 lab=pdrain}
C {devices/lab_pin.sym} 480 0 0 0 {name=l21 lab=pcas}
C {devices/lab_pin.sym} 520 30 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 520 0 0 0 {name=l23 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {keeps vcm a little above ncas} 540 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 170 0 0 {name=l24 lab=vcm}
C {devices/lab_pin.sym} 500 230 0 0 {name=l25 lab=ncas}
C {devices/lab_pin.sym} 480 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 400 0 0 {name=R3 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
T {upper part of the ncas drop} 540 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 370 0 0 {name=l27 lab=ncas}
C {devices/lab_pin.sym} 500 430 0 0 {name=l28 lab=ngate}
C {devices/lab_pin.sym} 480 400 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 600 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {MN5 gate 0.2 V above nbias, R3 plus R4 give 0.25 V} 540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 570 0 0 {name=l30 lab=ngate}
C {devices/lab_pin.sym} 500 630 0 0 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 480 600 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nbias diode, W=2 L=2 sets the ratio of every nbias mirror} 540 780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 770 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 480 800 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 520 830 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 800 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of MP1 at IREF} 1040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l38 lab=preplica}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l39 lab=preplica}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R5 W=0.35 L=230 model=res_high_po spiceprefix=X mult=1}
T {IREF drop puts pcas about 0.25 V below the replica} 1040 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l41 lab=preplica}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 980 200 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IREF copy for the pcas branch} 1040 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l44 lab=pcas}
C {devices/lab_pin.sym} 980 400 0 0 {name=l45 lab=nbias}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MS5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak always-on pull-up, two L=10 in series limit the start-up current} 1540 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l50 lab=pullmid}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MS6 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second half of the pull-up} 1540 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l52 lab=pullmid}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l54 lab=pullup}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the pull-up once vcm is up, small gate to keep VDD off vcm} 1540 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l56 lab=pullup}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l58 lab=start}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls start low once IREF flows} 1540 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l60 lab=start}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l61 lab=nbias}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up pull-down on pbias, L=1 for low leakage} 1540 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l64 lab=pbias}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l65 lab=start}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up pull-down on pcas, opens the MP4 cascode} 1540 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l68 lab=pcas}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l69 lab=start}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R6 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
T {upper half of the vcmi divider, 1.1 Mohm} 2040 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l73 lab=vcmi}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R7 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
T {lower half, same size as R6} 2040 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l75 lab=vcmi}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l77 lab=VSS}
C {devices/capa.sym} 2000 400 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 2040 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l79 lab=VSS}
C {devices/capa.sym} 2000 600 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire estimate} 2040 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l80 lab=pbias}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l81 lab=VSS}
