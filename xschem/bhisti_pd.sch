v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=det}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=det_b}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} 0 100 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} 0 120 0 0 {name=p7 lab=xfer}
C {devices/ipin.sym} 0 140 0 0 {name=p8 lab=xfer_b}
C {devices/ipin.sym} 0 160 0 0 {name=p9 lab=pol}
C {devices/ipin.sym} 0 180 0 0 {name=p10 lab=pol_b}
C {devices/iopin.sym} 0 200 0 0 {name=p11 lab=outp}
C {devices/iopin.sym} 0 220 0 0 {name=p12 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MPA L=0.25 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l24 lab=fa}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l25 lab=gpa}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l26 lab=VDD}
T {A to VDD in polarity 0; one device, rail pair within 0.1% of 2 Rref; PMOS L=0.25 for leakage at 125 C} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MNA L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l27 lab=fa}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l29 lab=gna}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l30 lab=VSS}
T {A to VSS in polarity 1; one device, rail pair within 0.1% of 2 Rref; PMOS L=0.25 for leakage at 125 C} 2360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPB L=0.25 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 530 0 1 {name=l32 lab=fb}
C {devices/lab_pin.sym} 280 500 0 0 {name=l33 lab=gpb}
C {devices/lab_pin.sym} 320 500 0 1 {name=l34 lab=VDD}
T {B to VDD in polarity 1; one device, rail pair within 0.1% of 2 Rref; PMOS L=0.25 for leakage at 125 C} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNB L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l35 lab=fb}
C {devices/lab_pin.sym} 720 530 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 680 500 0 0 {name=l37 lab=gnb}
C {devices/lab_pin.sym} 720 500 0 1 {name=l38 lab=VSS}
T {B to VSS in polarity 0; one device, rail pair within 0.1% of 2 Rref; PMOS L=0.25 for leakage at 125 C} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MSPAN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l39 lab=gpa}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l40 lab=det_b}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l41 lab=pol_b}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l42 lab=VSS}
T {steering gate, delays both det edges alike} 1160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MSPAP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l43 lab=det_b}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l44 lab=gpa}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l45 lab=pol}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l46 lab=VDD}
T {steering gate, delays both det edges alike} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=MKPA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l48 lab=gpa}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l49 lab=pol_b}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l50 lab=VDD}
T {holds the unused rail switch off} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MSNAN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l51 lab=gna}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l52 lab=det}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l53 lab=pol}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l54 lab=VSS}
T {steering gate, delays both det edges alike} 2360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MSNAP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l55 lab=det}
C {devices/lab_pin.sym} 320 730 0 1 {name=l56 lab=gna}
C {devices/lab_pin.sym} 280 700 0 0 {name=l57 lab=pol_b}
C {devices/lab_pin.sym} 320 700 0 1 {name=l58 lab=VDD}
T {steering gate, delays both det edges alike} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MKNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l59 lab=gna}
C {devices/lab_pin.sym} 720 730 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 680 700 0 0 {name=l61 lab=pol_b}
C {devices/lab_pin.sym} 720 700 0 1 {name=l62 lab=VSS}
T {holds the unused rail switch off} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MSPBN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l63 lab=gpb}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l64 lab=det_b}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l65 lab=pol}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l66 lab=VSS}
T {steering gate, delays both det edges alike} 1160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MSPBP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l67 lab=det_b}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l68 lab=gpb}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l69 lab=pol_b}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l70 lab=VDD}
T {steering gate, delays both det edges alike} 1560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=MKPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l72 lab=gpb}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l73 lab=pol}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l74 lab=VDD}
T {holds the unused rail switch off} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MSNBN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l75 lab=gnb}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l76 lab=det}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l77 lab=pol_b}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l78 lab=VSS}
T {steering gate, delays both det edges alike} 2360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MSNBP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l79 lab=det}
C {devices/lab_pin.sym} 320 930 0 1 {name=l80 lab=gnb}
C {devices/lab_pin.sym} 280 900 0 0 {name=l81 lab=pol}
C {devices/lab_pin.sym} 320 900 0 1 {name=l82 lab=VDD}
T {steering gate, delays both det edges alike} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MKNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l83 lab=gnb}
C {devices/lab_pin.sym} 720 930 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 680 900 0 0 {name=l85 lab=pol}
C {devices/lab_pin.sym} 720 900 0 1 {name=l86 lab=VSS}
T {holds the unused rail switch off} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MPRP1 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l88 lab=up}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l89 lab=pol_b}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l90 lab=VDD}
T {p to VDD in polarity 1; reset settles Cref within the 62 ns slot} 1160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MPRP2 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l91 lab=up}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l92 lab=pp}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l93 lab=rst_b}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l94 lab=VDD}
T {rst, next to plate p} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=MNRP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l95 lab=dp}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l97 lab=pol_b}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l98 lab=VSS}
T {p to VSS in polarity 0; reset settles Cref within the 62 ns slot} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MNRP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l99 lab=pp}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l100 lab=dp}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l101 lab=rst}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l102 lab=VSS}
T {rst, next to plate p} 2360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MPRN1 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l104 lab=un}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l105 lab=pol}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l106 lab=VDD}
T {n to VDD in polarity 0; reset settles Cref within the 62 ns slot} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MPRN2 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l107 lab=un}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l108 lab=pn}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l109 lab=rst_b}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l110 lab=VDD}
T {rst, next to plate n} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MNRN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l111 lab=dn}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l113 lab=pol}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l114 lab=VSS}
T {n to VSS in polarity 1; reset settles Cref within the 62 ns slot} 1160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MNRN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l115 lab=pn}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l116 lab=dn}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l117 lab=rst}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l118 lab=VSS}
T {rst, next to plate n} 1560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1100 0 0 {name=MDXP L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 0 1 {name=l119 lab=pp}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l120 lab=pp}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l121 lab=xfer_b}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l122 lab=VSS}
T {dummy on plate p, shorted, on xfer_b; its channel charge returns the xfer and det injection that the reset would lose, so about 3/4 of XMXP} 1960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1100 0 0 {name=MDXN L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l123 lab=pn}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l124 lab=pn}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l125 lab=xfer_b}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l126 lab=VSS}
T {dummy on plate n, same as MDXP} 2360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1300 0 0 {name=MXP L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l135 lab=pp}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l136 lab=tp}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l137 lab=xfer}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l138 lab=VSS}
T {xfer from plate p; lvt, near threshold at VDD/2 at ss, -40 C, so wide} 1160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1300 0 0 {name=MXN L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l139 lab=pn}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l140 lab=tn}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l141 lab=xfer}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l142 lab=VSS}
T {xfer from plate n; lvt, near threshold at VDD/2 at ss, -40 C, so wide} 1560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1300 0 0 {name=MCPP L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l143 lab=tp}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l144 lab=outp}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l145 lab=pol_b}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l146 lab=VSS}
T {p to outp in polarity 0; lvt, near threshold at VDD/2 at ss, -40 C, so wide} 1960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1300 0 0 {name=MCPN L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 1270 0 1 {name=l147 lab=tp}
C {devices/lab_pin.sym} 2320 1330 0 1 {name=l148 lab=outn}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l149 lab=pol}
C {devices/lab_pin.sym} 2320 1300 0 1 {name=l150 lab=VSS}
T {p to outn in polarity 1; lvt, near threshold at VDD/2 at ss, -40 C, so wide} 2360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MCNN L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l151 lab=tn}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l152 lab=outn}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l153 lab=pol_b}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l154 lab=VSS}
T {n to outn in polarity 0; lvt, near threshold at VDD/2 at ss, -40 C, so wide} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1500 0 0 {name=MCNP L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l155 lab=tn}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l156 lab=outp}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l157 lab=pol}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l158 lab=VSS}
T {n to outp in polarity 1; lvt, near threshold at VDD/2 at ss, -40 C, so wide} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1700 0 0 {name=RA1 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l201 lab=pp}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l202 lab=a1}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l203 lab=VSS}
T {leg A, segment 1 of 4; w 0.69 is the kit generator's, 4 x 22.72 kohm = 90.9 kohm, 2 ln2 R Cref = 250 ns at tt} 360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1700 0 0 {name=RA2 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l204 lab=a1}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l205 lab=a2}
C {devices/lab_pin.sym} 680 1700 0 0 {name=l206 lab=VSS}
T {leg A, segment 2 of 4, same as RA1} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1700 0 0 {name=RA3 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1670 0 1 {name=l207 lab=a2}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l208 lab=a3}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l209 lab=VSS}
T {leg A, segment 3 of 4, same as RA1} 1160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1700 0 0 {name=RA4 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l210 lab=a3}
C {devices/lab_pin.sym} 1500 1730 0 1 {name=l211 lab=fa}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l212 lab=VSS}
T {leg A, segment 4 of 4, same as RA1} 1560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 1700 0 0 {name=RB1 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1670 0 1 {name=l213 lab=pn}
C {devices/lab_pin.sym} 1900 1730 0 1 {name=l214 lab=b1}
C {devices/lab_pin.sym} 1880 1700 0 0 {name=l215 lab=VSS}
T {leg B, segment 1 of 4; w 0.69 is the kit generator's, 4 x 22.72 kohm = 90.9 kohm, 2 ln2 R Cref = 250 ns at tt} 1960 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1700 0 0 {name=RB2 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 1670 0 1 {name=l216 lab=b1}
C {devices/lab_pin.sym} 2300 1730 0 1 {name=l217 lab=b2}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l218 lab=VSS}
T {leg B, segment 2 of 4, same as RB1} 2360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1900 0 0 {name=RB3 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1870 0 1 {name=l219 lab=b2}
C {devices/lab_pin.sym} 300 1930 0 1 {name=l220 lab=b3}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l221 lab=VSS}
T {leg B, segment 3 of 4, same as RB1} 360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1900 0 0 {name=RB4 W=0.69 L=47.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1870 0 1 {name=l222 lab=b3}
C {devices/lab_pin.sym} 700 1930 0 1 {name=l223 lab=fb}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l224 lab=VSS}
T {leg B, segment 4 of 4, same as RB1} 760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MTA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l127 lab=fa}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l128 lab=fa}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l130 lab=VSS}
T {far-end trim A, off; W=3 brings the far-end charge level with the physical plate capacitance, net term within 0.04% at tt, ss_cold and ff_hot; extraction's metal4-over-MIM coupling between the plates is left out, as silicon does not have it} 360 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MTB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 1 {name=l131 lab=fb}
C {devices/lab_pin.sym} 720 1330 0 1 {name=l132 lab=fb}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 720 1300 0 1 {name=l134 lab=VSS}
T {far-end trim B, same as MTA} 760 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2500 0 0 {name=CA0 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2470 0 1 {name=l301 lab=pp}
C {devices/lab_pin.sym} 300 2530 0 1 {name=l302 lab=pn}
T {Cref half A, unit 1 of 2, 0.5 pF, bottom plate on pn; two units a half for a common-centroid quad} 360 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2500 0 0 {name=CA1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2470 0 1 {name=l303 lab=pp}
C {devices/lab_pin.sym} 700 2530 0 1 {name=l304 lab=pn}
T {Cref half A, unit 2 of 2, same as CA0} 760 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2500 0 0 {name=CB0 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2470 0 1 {name=l305 lab=pn}
C {devices/lab_pin.sym} 1100 2530 0 1 {name=l306 lab=pp}
T {Cref half B, unit 1 of 2, 0.5 pF, bottom plate on pp; two units a half for a common-centroid quad} 1160 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2500 0 0 {name=CB1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2470 0 1 {name=l307 lab=pn}
C {devices/lab_pin.sym} 1500 2530 0 1 {name=l308 lab=pp}
T {Cref half B, unit 2 of 2, same as CB0} 1560 2440 0 0 0.2 0.2 {}
