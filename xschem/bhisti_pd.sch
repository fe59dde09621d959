v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 0 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 300 540 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 290 0 0 {name=p3 lab=det}
C {devices/ipin.sym} 200 250 0 0 {name=p4 lab=det_b}
C {devices/ipin.sym} 200 400 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} 200 430 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} 200 460 0 0 {name=p7 lab=xfer}
C {devices/ipin.sym} 200 490 0 0 {name=p8 lab=xfer_b}
C {devices/ipin.sym} 200 340 0 0 {name=p9 lab=pol}
C {devices/ipin.sym} 200 370 0 0 {name=p10 lab=pol_b}
C {devices/iopin.sym} 4060 610 0 0 {name=p11 lab=outp}
C {devices/iopin.sym} 4320 610 0 0 {name=p12 lab=outn}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 130 0 0 {name=MPA L=0.25 W=64 nf=4 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {A to VDD in polarity 0; one
device, rail pair within 0.1%
of 2 Rref; PMOS L=0.25 for
leakage at 125 C} 1280 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 410 0 0 {name=MNA L=0.15 W=14 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {A to VSS in polarity 1; one
device, rail pair within 0.1%
of 2 Rref; PMOS L=0.25 for
leakage at 125 C} 1280 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 770 0 0 {name=MPB L=0.25 W=64 nf=4 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {B to VDD in polarity 1; one
device, rail pair within 0.1%
of 2 Rref; PMOS L=0.25 for
leakage at 125 C} 1280 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 1050 0 0 {name=MNB L=0.15 W=14 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {B to VSS in polarity 0; one
device, rail pair within 0.1%
of 2 Rref; PMOS L=0.25 for
leakage at 125 C} 1280 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 190 0 0 {name=MSPAN L=0.15 W=1.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 520 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 190 2 1 {name=MSPAP L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 900 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 70 0 0 {name=MKPA L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the unused rail switch off} 520 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 350 2 1 {name=MSNAN L=0.15 W=1.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 350 0 0 {name=MSNAP L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 470 0 0 {name=MKNA L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the unused rail switch off} 520 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 830 0 0 {name=MSPBN L=0.15 W=1.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 520 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 830 2 1 {name=MSPBP L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 710 0 0 {name=MKPB L=0.15 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the unused rail switch off} 520 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 990 2 1 {name=MSNBN L=0.15 W=1.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 520 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 990 0 0 {name=MSNBP L=0.15 W=2.0 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steering gate, delays both det
edges alike} 900 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 1110 0 0 {name=MKNB L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the unused rail switch off} 520 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 70 0 0 {name=MPRP1 L=0.25 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {p to VDD in polarity 1; reset
settles Cref within the 62 ns
slot} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 200 0 0 {name=MPRP2 L=0.25 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {rst, next to plate p} 2340 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 470 0 0 {name=MNRP1 L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p to VSS in polarity 0; reset
settles Cref within the 62 ns
slot} 2340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 340 0 0 {name=MNRP2 L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rst, next to plate p} 2340 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 710 0 0 {name=MPRN1 L=0.25 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {n to VDD in polarity 0; reset
settles Cref within the 62 ns
slot} 2340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2220 840 0 0 {name=MPRN2 L=0.25 W=8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {rst, next to plate n} 2340 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 1110 0 0 {name=MNRN1 L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {n to VSS in polarity 1; reset
settles Cref within the 62 ns
slot} 2340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 980 0 0 {name=MNRN2 L=0.15 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rst, next to plate n} 2340 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3420 320 0 0 {name=MDXP L=0.15 W=12 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {dummy on plate p, shorted, on
xfer_b; its channel charge returns
the xfer and det injection that
the reset would lose, so about 3/4
of XMXP} 3380 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3420 960 0 0 {name=MDXN L=0.15 W=12 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {dummy on plate n, same as MDXP} 3380 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3660 320 0 0 {name=MXP L=0.15 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {xfer from plate p; lvt, near
threshold at VDD/2 at ss,
-40 C, so wide} 3780 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3660 960 0 0 {name=MXN L=0.15 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {xfer from plate n; lvt, near
threshold at VDD/2 at ss,
-40 C, so wide} 3780 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4040 440 0 0 {name=MCPP L=0.15 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {p to outp in polarity 0; lvt,
near threshold at VDD/2 at ss,
-40 C, so wide} 4070 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4300 440 0 0 {name=MCPN L=0.15 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {p to outn in polarity 1; lvt,
near threshold at VDD/2 at ss,
-40 C, so wide} 4330 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4300 960 2 1 {name=MCNN L=0.15 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {n to outn in polarity 0; lvt,
near threshold at VDD/2 at ss,
-40 C, so wide} 4330 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4040 960 2 1 {name=MCNP L=0.15 W=16 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {n to outp in polarity 1; lvt,
near threshold at VDD/2 at ss,
-40 C, so wide} 4070 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 120 0 0 {name=RA1 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg A, segment 1 of 4; w 0.69
is the kit generator's, 4 x
22.72 kohm = 90.9 kohm, 2 ln2
R Cref = 250 ns at tt} 1920 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 210 0 0 {name=RA2 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg A, segment 2 of 4, same as RA1} 1920 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=RA3 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg A, segment 3 of 4, same as RA1} 1920 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 390 0 0 {name=RA4 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg A, segment 4 of 4, same as RA1} 1920 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 760 0 0 {name=RB1 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg B, segment 1 of 4; w 0.69
is the kit generator's, 4 x
22.72 kohm = 90.9 kohm, 2 ln2
R Cref = 250 ns at tt} 1920 735 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 850 0 0 {name=RB2 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg B, segment 2 of 4, same as RB1} 1920 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 940 0 0 {name=RB3 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg B, segment 3 of 4, same as RB1} 1920 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1030 0 0 {name=RB4 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
T {leg B, segment 4 of 4, same as RB1} 1920 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 300 0 0 {name=MTA L=0.15 W=3 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {far-end trim A, off; W=3 brings
the far-end charge level with the
physical plate capacitance, net
term within 0.04% at tt, ss_cold
and ff_hot; extraction's
metal4-over-MIM coupling between
the plates is left out, as silicon
does not have it} 1500 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 940 0 0 {name=MTB L=0.15 W=3 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {far-end trim B, same as MTA} 1500 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 610 0 0 {name=CA0 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cref half A, unit 1 of 2,
0.5 pF, bottom plate on pn;
two units a half for a
common-centroid quad} 2610 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 610 0 0 {name=CA1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cref half A, unit 2 of 2, same
as CA0} 2810 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 610 2 1 {name=CB0 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cref half B, unit 1 of 2,
0.5 pF, bottom plate on pp;
two units a half for a
common-centroid quad} 3010 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 610 2 1 {name=CB1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {Cref half B, unit 2 of 2, same
as CB0} 3210 505 0 0 0.2 0.2 {}
N 420 0 420 40 {}
N 420 100 420 130 {}
N 420 130 420 160 {}
N 800 130 800 160 {}
N 420 380 420 410 {}
N 420 410 420 440 {}
N 800 380 800 410 {}
N 420 500 420 540 {}
N 420 220 420 250 {}
N 800 220 800 250 {}
N 420 290 420 320 {}
N 800 290 800 320 {}
N 200 250 420 250 {}
N 420 250 800 250 {}
N 200 290 420 290 {}
N 420 290 800 290 {}
N 420 130 800 130 {}
N 800 130 1060 130 {}
N 1060 130 1140 130 {}
N 420 410 800 410 {}
N 800 410 1060 410 {}
N 1060 410 1140 410 {}
N 1180 0 1180 100 {}
N 1180 440 1180 540 {}
N 1180 160 1180 270 {}
N 1180 270 1180 380 {}
N 1180 270 1260 270 {}
N 1260 270 1560 270 {}
N 1560 270 1670 270 {}
N 1560 330 1560 345 {}
N 1560 345 1670 345 {}
N 1670 270 1670 345 {}
N 1670 270 1710 270 {}
N 1710 270 1710 450 {}
N 1710 450 1800 450 {}
N 1800 420 1800 450 {}
N 1800 150 1800 165 {}
N 1800 165 1800 180 {}
N 1800 240 1800 255 {}
N 1800 255 1800 270 {}
N 1800 330 1800 345 {}
N 1800 345 1800 360 {}
N 1800 60 1800 90 {}
N 1800 60 2120 60 {}
N 2120 60 2120 160 {}
N 2120 160 2120 250 {}
N 2120 250 2240 250 {}
N 2240 0 2240 40 {}
N 2240 100 2240 135 {}
N 2240 135 2240 170 {}
N 2240 230 2240 250 {}
N 2240 250 2240 290 {}
N 2240 290 2240 310 {}
N 2240 370 2240 405 {}
N 2240 405 2240 440 {}
N 2240 500 2240 540 {}
N 300 0 420 0 {}
N 420 0 1180 0 {}
N 1180 0 2240 0 {}
N 300 540 420 540 {}
N 420 540 1180 540 {}
N 1180 540 2240 540 {}
N 420 640 420 680 {}
N 420 740 420 770 {}
N 420 770 420 800 {}
N 800 770 800 800 {}
N 420 1020 420 1050 {}
N 420 1050 420 1080 {}
N 800 1020 800 1050 {}
N 420 1140 420 1180 {}
N 420 860 420 890 {}
N 800 860 800 890 {}
N 420 930 420 960 {}
N 800 930 800 960 {}
N 200 890 420 890 {}
N 420 890 800 890 {}
N 200 930 420 930 {}
N 420 930 800 930 {}
N 420 770 800 770 {}
N 800 770 1060 770 {}
N 1060 770 1140 770 {}
N 420 1050 800 1050 {}
N 800 1050 1060 1050 {}
N 1060 1050 1140 1050 {}
N 1180 640 1180 740 {}
N 1180 1080 1180 1180 {}
N 1180 800 1180 910 {}
N 1180 910 1180 1020 {}
N 1180 910 1260 910 {}
N 1260 910 1560 910 {}
N 1560 910 1670 910 {}
N 1560 970 1560 985 {}
N 1560 985 1670 985 {}
N 1670 910 1670 985 {}
N 1670 910 1710 910 {}
N 1710 910 1710 1090 {}
N 1710 1090 1800 1090 {}
N 1800 1060 1800 1090 {}
N 1800 790 1800 805 {}
N 1800 805 1800 820 {}
N 1800 880 1800 895 {}
N 1800 895 1800 910 {}
N 1800 970 1800 985 {}
N 1800 985 1800 1000 {}
N 1800 700 1800 730 {}
N 1800 700 2120 700 {}
N 2120 700 2120 800 {}
N 2120 800 2120 890 {}
N 2120 890 2240 890 {}
N 2240 640 2240 680 {}
N 2240 740 2240 775 {}
N 2240 775 2240 810 {}
N 2240 870 2240 890 {}
N 2240 890 2240 930 {}
N 2240 930 2240 950 {}
N 2240 1010 2240 1045 {}
N 2240 1045 2240 1080 {}
N 2240 1140 2240 1180 {}
N 300 640 420 640 {}
N 420 640 1180 640 {}
N 1180 640 2240 640 {}
N 300 1180 420 1180 {}
N 420 1180 1180 1180 {}
N 1180 1180 2240 1180 {}
N 2600 290 2600 580 {}
N 2600 640 2600 930 {}
N 2800 290 2800 580 {}
N 2800 640 2800 930 {}
N 3000 290 3000 580 {}
N 3000 640 3000 930 {}
N 3200 290 3200 580 {}
N 3200 640 3200 930 {}
N 2240 290 2600 290 {}
N 2600 290 2800 290 {}
N 2800 290 3000 290 {}
N 3000 290 3200 290 {}
N 3200 290 3440 290 {}
N 3440 290 3550 290 {}
N 3550 290 3680 290 {}
N 3440 350 3440 365 {}
N 3440 365 3550 365 {}
N 3550 290 3550 365 {}
N 3680 350 3680 380 {}
N 3680 380 3760 380 {}
N 3760 380 4060 380 {}
N 4060 380 4320 380 {}
N 4060 380 4060 410 {}
N 4320 380 4320 410 {}
N 2240 930 2600 930 {}
N 2600 930 2800 930 {}
N 2800 930 3000 930 {}
N 3000 930 3200 930 {}
N 3200 930 3440 930 {}
N 3440 930 3550 930 {}
N 3550 930 3680 930 {}
N 3440 990 3440 1005 {}
N 3440 1005 3550 1005 {}
N 3550 930 3550 1005 {}
N 3680 990 3680 1020 {}
N 3680 1020 3760 1020 {}
N 3760 1020 4060 1020 {}
N 4060 1020 4320 1020 {}
N 4060 990 4060 1020 {}
N 4320 990 4320 1020 {}
N 4060 470 4060 610 {}
N 4060 610 4060 930 {}
N 4320 470 4320 610 {}
N 4320 610 4320 930 {}
C {devices/lab_pin.sym} 380 70 0 0 {name=l1 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 380 190 0 0 {name=l2 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 380 350 0 0 {name=l3 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 380 470 0 0 {name=l4 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 760 190 0 0 {name=l5 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 760 350 0 0 {name=l6 sig_type=std_logic lab=pol_b}
C {devices/lab_wire.sym} 1060 130 0 0 {name=l7 sig_type=std_logic lab=gpa}
C {devices/lab_wire.sym} 1060 410 0 0 {name=l8 sig_type=std_logic lab=gna}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1260 270 0 1 {name=l10 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 390 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1800 165 0 0 {name=l15 sig_type=std_logic lab=a1}
C {devices/lab_wire.sym} 1800 255 0 0 {name=l16 sig_type=std_logic lab=a2}
C {devices/lab_wire.sym} 1800 345 0 0 {name=l17 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l18 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l19 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l20 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l21 sig_type=std_logic lab=pol_b}
C {devices/lab_wire.sym} 2240 135 0 0 {name=l22 sig_type=std_logic lab=up}
C {devices/lab_wire.sym} 2240 405 0 0 {name=l23 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 2120 160 0 0 {name=l24 sig_type=std_logic lab=pp}
C {devices/lab_pin.sym} 380 710 0 0 {name=l25 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 380 830 0 0 {name=l26 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 380 990 0 0 {name=l27 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 380 1110 0 0 {name=l28 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 760 830 0 0 {name=l29 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 760 990 0 0 {name=l30 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 200 890 0 0 {name=l31 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 200 930 0 0 {name=l32 sig_type=std_logic lab=det}
C {devices/lab_wire.sym} 1060 770 0 0 {name=l33 sig_type=std_logic lab=gpb}
C {devices/lab_wire.sym} 1060 1050 0 0 {name=l34 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} 1520 940 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1260 910 0 1 {name=l36 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 850 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 940 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1800 805 0 0 {name=l41 sig_type=std_logic lab=b1}
C {devices/lab_wire.sym} 1800 895 0 0 {name=l42 sig_type=std_logic lab=b2}
C {devices/lab_wire.sym} 1800 985 0 0 {name=l43 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2200 710 0 0 {name=l44 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 2200 840 0 0 {name=l45 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 2200 980 0 0 {name=l46 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2200 1110 0 0 {name=l47 sig_type=std_logic lab=pol}
C {devices/lab_wire.sym} 2240 775 0 0 {name=l48 sig_type=std_logic lab=un}
C {devices/lab_wire.sym} 2240 1045 0 0 {name=l49 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 2120 800 0 0 {name=l50 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 300 640 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3400 320 0 0 {name=l53 sig_type=std_logic lab=xfer_b}
C {devices/lab_pin.sym} 3640 320 0 0 {name=l54 sig_type=std_logic lab=xfer}
C {devices/lab_wire.sym} 3760 380 0 1 {name=l55 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 4020 440 0 0 {name=l56 sig_type=std_logic lab=pol_b}
C {devices/lab_pin.sym} 4280 440 0 0 {name=l57 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 3400 960 0 0 {name=l58 sig_type=std_logic lab=xfer_b}
C {devices/lab_pin.sym} 3640 960 0 0 {name=l59 sig_type=std_logic lab=xfer}
C {devices/lab_wire.sym} 3760 1020 0 1 {name=l60 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 4020 960 0 0 {name=l61 sig_type=std_logic lab=pol}
C {devices/lab_pin.sym} 4280 960 0 0 {name=l62 sig_type=std_logic lab=pol_b}
