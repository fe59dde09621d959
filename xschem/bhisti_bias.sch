v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta-multiplier reference with start-up and bias outputs} -60 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -60 -450 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 500 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -60 -300 0 1 {name=p3 lab=nbias}
C {devices/iopin.sym} -60 -250 0 1 {name=p4 lab=ncas}
C {devices/iopin.sym} -60 -200 0 1 {name=p5 lab=pbias}
C {devices/iopin.sym} -60 -150 0 1 {name=p6 lab=pcas}
C {devices/iopin.sym} -60 -100 0 1 {name=p7 lab=vcm}
C {devices/iopin.sym} -60 -50 0 1 {name=p8 lab=vcmi}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -350 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pbias diode, W=4 L=2 sets the
ratio of every pbias mirror} 228 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 240 0 0 1 {name=MN5 L=0.5 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode holds the MN1 drain
against VDD, small to keep
pbias light} 198 28 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 240 220 0 1 {name=MN1 L=2 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8x MN2, the beta multiplier
ratio} 198 248 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 380 0 1 {name=R1 W=0.6 L=150 model=res_high_po spiceprefix=X mult=1}
T {sets IREF, Rref width so that
IREF tracks Rref} 270 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -350 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 copy of MP1, L=2 for
mirror accuracy} 628 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -200 0 1 {name=MP4 L=1 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode holds the MP2 drain
against VDD} 598 -172 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -60 0 1 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {keeps vcm a little above ncas} 880 -72 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 80 0 1 {name=R3 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
T {upper part of the ncas drop} 880 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 220 0 1 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
T {MN5 gate 0.2 V above nbias, R3
plus R4 give 0.25 V} 880 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 380 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nbias diode, W=2 L=2 sets the
ratio of every nbias mirror} 628 408 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 -350 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica of MP1 at IREF} 1178 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1170 -200 0 1 {name=R5 W=0.35 L=230 model=res_high_po spiceprefix=X mult=1}
T {IREF drop puts pcas about
0.25 V below the replica} 1215 -236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1150 0 0 0 {name=MN3 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IREF copy for the pcas branch} 1178 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -350 0 0 {name=MS5 L=10 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak always-on pull-up, two
L=10 in series limit the
start-up current} 1628 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -200 0 0 {name=MS6 L=10 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second half of the pull-up} 1628 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -50 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cuts the pull-up once vcm is
up, small gate to keep VDD off
vcm} 1628 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 300 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls start low once IREF
flows} 1628 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 300 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up pull-down on pbias,
L=1 for low leakage} 1928 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 300 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up pull-down on pcas,
opens the MP4 cascode} 2228 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -250 0 0 {name=R6 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
T {upper half of the vcmi
divider, 1.1 Mohm} 2515 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 100 0 0 {name=R7 W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
T {lower half, same size as R6} 2515 135 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 380 0 0 {name=C1 m=1 value=5f}
T {wire estimate} 2815 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 380 0 0 {name=C2 m=1 value=5f}
T {wire estimate} 3015 410 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 220 -150 0 0 {name=l9 lab=pbias}
C {devices/lab_wire.sym} 620 -130 0 0 {name=l10 lab=vcm}
C {devices/lab_wire.sym} 620 10 0 0 {name=l11 lab=ncas}
C {devices/lab_wire.sym} 620 150 0 0 {name=l12 lab=ngate}
C {devices/lab_wire.sym} 440 300 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l14 lab=nbias}
C {devices/lab_wire.sym} 900 -100 0 0 {name=l15 lab=pcas}
C {devices/lab_wire.sym} 1170 -280 0 1 {name=l16 lab=preplica}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l22 lab=pcas}
C {devices/lab_wire.sym} 1620 60 0 0 {name=l23 lab=start}
C {devices/lab_wire.sym} 2500 -100 0 1 {name=l24 lab=vcmi}
C {devices/lab_pin.sym} 2800 300 0 0 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 3000 300 0 0 {name=l26 lab=pbias}
N 220 -380 220 -450 {}
N 620 -380 620 -450 {}
N 1170 -380 1170 -450 {}
N 1620 -380 1620 -450 {}
N 180 -350 180 -260 {}
N 180 -260 220 -260 {}
N 580 -350 580 -260 {}
N 580 -260 220 -260 {}
N 220 -320 220 -260 {}
N 220 -260 220 -30 {}
N 220 30 220 190 {}
N 220 250 220 350 {}
N 220 410 220 500 {}
N 240 380 240 500 {}
N 620 -320 620 -230 {}
N 620 -170 620 -90 {}
N 620 -30 620 50 {}
N 620 110 620 150 {}
N 620 150 620 190 {}
N 620 250 620 300 {}
N 620 300 620 350 {}
N 620 410 620 500 {}
N 640 -60 860 -60 {}
N 640 80 860 80 {}
N 640 220 860 220 {}
N 860 -60 860 80 {}
N 860 80 860 220 {}
N 860 220 860 500 {}
N 620 150 300 150 {}
N 300 150 300 0 {}
N 300 0 260 0 {}
N 620 300 560 300 {}
N 560 300 320 300 {}
N 320 300 320 220 {}
N 320 220 260 220 {}
N 580 380 560 380 {}
N 560 380 560 300 {}
N 1130 -350 1130 -260 {}
N 1130 -260 1170 -260 {}
N 1170 -320 1170 -260 {}
N 1170 -260 1170 -230 {}
N 1170 -170 1170 -100 {}
N 1170 -100 1170 -30 {}
N 1190 -200 1190 -140 {}
N 1190 -140 1390 -140 {}
N 1390 -140 1390 500 {}
N 1170 30 1170 500 {}
N 1170 -100 700 -100 {}
N 700 -100 700 -200 {}
N 700 -200 660 -200 {}
N 1620 -320 1620 -230 {}
N 1620 -170 1620 -80 {}
N 1620 -20 1620 150 {}
N 1620 150 1620 270 {}
N 1620 330 1620 500 {}
N 1920 330 1920 500 {}
N 2220 330 2220 500 {}
N 1620 150 1860 150 {}
N 1860 150 1860 300 {}
N 1860 300 1880 300 {}
N 1860 150 2160 150 {}
N 2160 150 2160 300 {}
N 2160 300 2180 300 {}
N 1920 270 1920 200 {}
N 2220 270 2220 200 {}
N 2500 -280 2500 -450 {}
N 2500 -220 2500 70 {}
N 2500 130 2500 500 {}
N 2480 -250 2460 -250 {}
N 2460 -250 2460 100 {}
N 2460 100 2460 500 {}
N 2480 100 2460 100 {}
N 2800 350 2800 300 {}
N 2800 410 2800 500 {}
N 3000 350 3000 300 {}
N 3000 410 3000 500 {}
N -60 -450 220 -450 {}
N 220 -450 620 -450 {}
N 620 -450 1170 -450 {}
N 1170 -450 1620 -450 {}
N 1620 -450 2500 -450 {}
N -60 500 220 500 {}
N 220 500 240 500 {}
N 240 500 620 500 {}
N 620 500 860 500 {}
N 860 500 1170 500 {}
N 1170 500 1390 500 {}
N 1390 500 1620 500 {}
N 1620 500 1920 500 {}
N 1920 500 2220 500 {}
N 2220 500 2460 500 {}
N 2460 500 2500 500 {}
N 2500 500 2800 500 {}
N 2800 500 3000 500 {}
