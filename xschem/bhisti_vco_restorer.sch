v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 420 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -60 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -60 -150 0 0 {name=p4 lab=inn}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -300 0 0 {name=MT L=12 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail, gate at VSS, L=12 for
about 0.9 uA at tt} 668 -272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -150 0 0 {name=MPA L=0.6 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input pair, lvt for the ring's
low common mode} 228 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1080 -150 0 0 {name=MPB L=0.6 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {input pair, W=4 L=0.6 for low
offset, part of the ring node
load} 1108 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 250 0 0 {name=MNA L=0.5 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, small to keep nodes a
and b fast} 228 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 250 0 0 {name=MNB L=0.5 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, same as its twin} 1108 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 620 250 0 1 {name=MXA L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross-coupled, 0.84 of the
diode, turns the off side
down fast} 608 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 780 250 0 0 {name=MXB L=0.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross-coupled, same as its
twin} 808 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 250 0 0 {name=MNC L=0.5 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copy of the a side into the
PMOS mirror} 1408 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1380 -150 0 0 {name=MPC L=0.3 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS mirror diode, short L
keeps node c fast} 1408 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -150 0 0 {name=MPO L=0.3 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, twice its diode,
matches the pull-down} 1728 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 250 0 0 {name=MNO L=0.5 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down, twice the b diode} 1728 278 0 0 0.2 0.2 {}
C {devices/capa.sym} 1980 300 0 0 {name=CWO m=1 value=2f}
T {wire estimate} 1995 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 250 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first inverter, minimum size
on the slow node o} 2168 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2140 -150 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {first inverter, minimum size} 2168 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 250 0 0 {name=MON L=0.15 W=0.65 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter, kit inv_1
size} 2468 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2440 -150 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter, kit inv_1
size} 2468 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 250 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {complement stage, minimum size} 2868 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2840 -150 0 0 {name=MCP L=0.15 W=0.84 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {complement stage, W twice NMOS} 2868 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3140 250 0 0 {name=MOCN L=0.15 W=0.65 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter, kit inv_1
size} 3168 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3140 -150 0 0 {name=MOCP L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter, kit inv_1
size} 3168 -122 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 220 -20 0 0 {name=l6 lab=a}
C {devices/lab_wire.sym} 1100 -20 0 0 {name=l7 lab=b}
C {devices/lab_wire.sym} 1400 20 0 0 {name=l8 lab=c}
C {devices/lab_wire.sym} 1720 20 0 0 {name=l9 lab=o}
C {devices/opin.sym} 2540 -20 0 0 {name=p10 lab=out}
C {devices/opin.sym} 3260 20 0 0 {name=p11 lab=outb}
N 620 -300 580 -300 {}
N 660 -270 660 -220 {}
N 220 -180 220 -220 {}
N 220 -220 660 -220 {}
N 660 -220 1100 -220 {}
N 1100 -220 1100 -180 {}
N -60 -150 180 -150 {}
N -60 -60 1040 -60 {}
N 1040 -60 1040 -150 {}
N 1040 -150 1060 -150 {}
N 220 -120 220 130 {}
N 220 130 220 160 {}
N 220 160 220 190 {}
N 220 190 220 220 {}
N 1100 -120 1100 100 {}
N 1100 100 1100 160 {}
N 1100 160 1100 190 {}
N 1100 190 1100 220 {}
N 180 250 160 250 {}
N 160 250 160 190 {}
N 160 190 220 190 {}
N 1060 250 1040 250 {}
N 1040 250 1040 190 {}
N 1040 190 1100 190 {}
N 600 220 600 190 {}
N 600 190 600 160 {}
N 600 160 220 160 {}
N 800 220 800 190 {}
N 800 190 800 160 {}
N 800 160 1100 160 {}
N 640 250 660 250 {}
N 660 250 740 190 {}
N 740 190 800 190 {}
N 760 250 740 250 {}
N 740 250 660 190 {}
N 660 190 600 190 {}
N 220 130 1360 130 {}
N 1360 130 1360 250 {}
N 1400 -120 1400 -80 {}
N 1400 -80 1400 220 {}
N 1360 -150 1360 -80 {}
N 1360 -80 1400 -80 {}
N 1680 -150 1680 -80 {}
N 1680 -80 1400 -80 {}
N 1720 -120 1720 20 {}
N 1720 20 1720 220 {}
N 1100 100 1640 100 {}
N 1640 100 1640 250 {}
N 1640 250 1680 250 {}
N 1720 20 1980 20 {}
N 1980 20 1980 270 {}
N 2120 -150 2120 20 {}
N 2120 20 2120 250 {}
N 2160 -120 2160 60 {}
N 2160 60 2160 220 {}
N 1980 20 2120 20 {}
N 2420 -150 2420 60 {}
N 2420 60 2420 140 {}
N 2420 140 2420 250 {}
N 2460 -120 2460 -20 {}
N 2460 -20 2460 220 {}
N 2160 60 2420 60 {}
N 2420 140 2820 140 {}
N 2820 -150 2820 140 {}
N 2820 140 2820 250 {}
N 2860 -120 2860 20 {}
N 2860 20 2860 220 {}
N 3120 -150 3120 20 {}
N 3120 20 3120 250 {}
N 3160 -120 3160 20 {}
N 3160 20 3160 220 {}
N 2860 20 3120 20 {}
N 2460 -20 2540 -20 {}
N 3160 20 3260 20 {}
N 660 -330 660 -400 {}
N 1400 -180 1400 -400 {}
N 1720 -180 1720 -400 {}
N 2160 -180 2160 -400 {}
N 2460 -180 2460 -400 {}
N 2860 -180 2860 -400 {}
N 3160 -180 3160 -400 {}
N 220 280 220 420 {}
N 1100 280 1100 420 {}
N 600 280 600 420 {}
N 800 280 800 420 {}
N 1400 280 1400 420 {}
N 1720 280 1720 420 {}
N 2160 280 2160 420 {}
N 2460 280 2460 420 {}
N 2860 280 2860 420 {}
N 3160 280 3160 420 {}
N 1980 330 1980 420 {}
N -60 -400 660 -400 {}
N 660 -400 1400 -400 {}
N 1400 -400 1720 -400 {}
N 1720 -400 2160 -400 {}
N 2160 -400 2460 -400 {}
N 2460 -400 2860 -400 {}
N 2860 -400 3160 -400 {}
N -60 420 220 420 {}
N 220 420 600 420 {}
N 600 420 800 420 {}
N 800 420 1100 420 {}
N 1100 420 1400 420 {}
N 1400 420 1720 420 {}
N 1720 420 1980 420 {}
N 1980 420 2160 420 {}
N 2160 420 2460 420 {}
N 2460 420 2860 420 {}
N 2860 420 3160 420 {}
