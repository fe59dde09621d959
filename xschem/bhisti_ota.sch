v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 400 0 2 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 400 540 2 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 150 850 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 150 1300 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 2500 260 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 380 260 2 0 {name=p6 lab=outn}
C {devices/ipin.sym} 150 40 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} 150 70 0 0 {name=p8 lab=ncas}
C {devices/ipin.sym} 150 100 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} 150 130 0 0 {name=p10 lab=pcas}
C {devices/ipin.sym} 150 160 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} 150 640 0 0 {name=p12 lab=vcmi}
C {devices/ipin.sym} 150 190 0 0 {name=p13 lab=cm1}
C {devices/ipin.sym} 150 220 0 0 {name=p14 lab=cm1_b}
C {devices/ipin.sym} 150 250 0 0 {name=p15 lab=cm2}
C {devices/ipin.sym} 150 280 0 0 {name=p16 lab=cm2_b}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 230 0 0 {name=M1 L=1.0 W=60.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for tail headroom at
VDD/2; 60 um2 for 1 mV offset;
weak inversion for gm} 1000 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1260 230 0 0 {name=M2 L=1.0 W=60.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt for tail headroom at
VDD/2; 60 um2 for 1 mV offset;
weak inversion for gm} 1380 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1070 380 0 0 {name=MT L=2 W=24 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 14 uA from nbias at tt} 1190 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 80 0 0 {name=MP1 L=2 W=72 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fold source, 13.4 uA from pbias at tt} 620 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 80 0 0 {name=MP2 L=2 W=72 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fold source, 13.4 uA from pbias at tt} 1760 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 200 0 0 {name=MPC1 L=1 W=28 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, 6.3 uA, about half
width at half the current} 620 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 200 0 0 {name=MPC2 L=1 W=28 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, 6.3 uA, about half
width at half the current} 1760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 320 0 0 {name=MNC1 L=1 W=14 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, mirror width for ncas, 6.3 uA} 620 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 320 0 0 {name=MNC2 L=1 W=14 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, mirror width for ncas, 6.3 uA} 1760 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 440 0 0 {name=MN1 L=2 W=14 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink, CMFB sets it within
20 mV of nbias} 620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 440 0 0 {name=MN2 L=2 W=14 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink, CMFB sets it within
20 mV of nbias} 1760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 270 2 1 {name=CCP model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
T {CMFB sense, 100 fF} 2780 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 910 2 1 {name=CCN model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
T {CMFB sense, 100 fF} 2780 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 260 2 1 {name=CSP model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
T {CMFB refresh, 50 fF} 3870 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 900 2 1 {name=CSN model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
T {CMFB refresh, 50 fF} 3870 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2990 260 0 0 {name=MSVNP L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum switch, 50 fF refresh} 3110 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3380 260 2 1 {name=MSVPP L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch, 50 fF refresh} 3500 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4440 390 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, passes nbias at ss, -40 C} 4560 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2990 120 2 1 {name=MSONP L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum switch, 50 fF refresh} 3110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3380 120 0 0 {name=MSOPP L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch, 50 fF refresh} 3500 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4060 390 0 0 {name=MSCP L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, passes vctl at ss, -40 C} 4180 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2990 900 0 0 {name=MSVNN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum switch, 50 fF refresh} 3110 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3380 900 2 1 {name=MSVPN L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch, 50 fF refresh} 3500 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4440 1030 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, passes nbias at ss, -40 C} 4560 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2990 760 2 1 {name=MSONN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum switch, 50 fF refresh} 3110 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3380 760 0 0 {name=MSOPN L=0.15 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch, 50 fF refresh} 3500 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4060 1030 0 0 {name=MSCN L=0.15 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, passes vctl at ss, -40 C} 4180 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 790 0 0 {name=MR1P L=2 W=0.42 nf=1 mult=1 body=xp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pseudo-resistor, above 1 Gohm
near zero bias} 620 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 700 2 1 {name=MR2P L=2 W=0.42 nf=1 mult=1 body=xp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pseudo-resistor, above 1 Gohm
near zero bias} 620 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1240 0 0 {name=MR1N L=2 W=0.42 nf=1 mult=1 body=xn ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pseudo-resistor, above 1 Gohm
near zero bias} 620 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1150 2 1 {name=MR2N L=2 W=0.42 nf=1 mult=1 body=xn ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pseudo-resistor, above 1 Gohm
near zero bias} 620 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 970 0 0 {name=CIP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1170 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 970 0 0 {name=CIP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1420 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 970 0 0 {name=CIP3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1670 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1910 970 0 0 {name=CIP4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1920 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 970 0 0 {name=CIP5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 2170 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1110 2 1 {name=CIP6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1290 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 1110 2 1 {name=CIP7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1540 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1110 2 1 {name=CIP8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1790 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 1110 2 1 {name=CIP9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 2040 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1420 0 0 {name=CIN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1170 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 1420 0 0 {name=CIN2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1420 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 1420 0 0 {name=CIN3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1670 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1910 1420 0 0 {name=CIN4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1920 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1420 0 0 {name=CIN5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 2170 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1560 2 1 {name=CIN6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1290 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1530 1560 2 1 {name=CIN7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1540 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1560 2 1 {name=CIN8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 1790 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2030 1560 2 1 {name=CIN9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 2040 1615 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 720 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {vcmi filter, 3.6 pF on the
0.55 Mohm source, which
keeps supply ripple off
the replica gate} 1030 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 720 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {vcmi filter, 3.6 pF on the
0.55 Mohm source, which
keeps supply ripple off
the replica gate} 1410 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 1940 0 0 {name=MRT L=1 W=15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica of one input device at
vcmi and at the pair's current
density, so rt is the tail
voltage that the wanted input
common mode gives} 620 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 2240 0 0 {name=MRB L=2 W=3 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica bias, an eighth of the
tail as MRT is of the pair} 620 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1070 1940 0 0 {name=MAT L=2 W=10.8 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sense pair tail, 2 uA from pbias} 1190 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 2090 0 0 {name=MA1 L=1 W=10 nf=1 mult=1 body=sa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {sense of the integrator tail;
lvt in its own well keeps MAT
in saturation at ss, -40 C} 1380 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 2090 0 0 {name=MA2 L=1 W=10 nf=1 mult=1 body=sa ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {sense of the replica, matched to MA1} 1000 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 2240 0 0 {name=MM1 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {takes MA1's current} 1380 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 2240 0 0 {name=MM2 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MA1's current out of the sink gate} 3300 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2660 2240 0 1 {name=MM3 L=2 W=2.2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.1 times MA1's current out of
the source gate, so MPD keeps
0.1 of it at balance} 2470 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 2240 0 0 {name=MM4 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {takes MA2's current} 1000 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 2240 0 0 {name=MM5 L=2 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MA2's current to the PMOS mirror} 2940 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2820 1940 0 0 {name=MP5 L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS mirror input} 2940 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 1940 0 0 {name=MP6 L=2 W=4.4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.1 times MA2's current into
the sink gate, so MD keeps 0.1
of it at balance} 3300 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2660 1940 0 1 {name=MP7 L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MA2's current into the source gate} 2450 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3800 2240 0 0 {name=MD L=5 W=2.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink master, five times the
sinks' W/L; 100 nA at balance
puts the gate pole above
3 times the loop crossing} 3920 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 1940 0 0 {name=MPD L=5 W=5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {source master, five times the
sources' W/L} 1980 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4140 2240 0 0 {name=MKP L=20 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {common-mode sink, 20 nA at
balance, more when the common
mode is high; 40 um2 holds its
error near 0.2 nA} 4260 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3640 2240 0 1 {name=MKN L=20 W=2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {common-mode sink, matched to MKP} 3415 2285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2200 1940 0 0 {name=MQP L=20 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {common-mode source, 20 nA at
balance, more when the common
mode is low; 80 um2 holds its
error near 0.3 nA} 2320 1915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 1940 0 1 {name=MQN L=20 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {common-mode source, matched to MQP} 1460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1110 2 1 {name=CIP10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 2290 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1560 2 1 {name=CIN10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {Cint unit, 10 a side make
18.2 pF, for loop gain 0.2 to
0.5 without the extracted
coupling over the plates; top
plate on the summing node} 2290 1615 0 0 0.2 0.2 {}
N 520 0 520 50 {}
N 520 110 520 140 {}
N 520 140 520 170 {}
N 520 230 520 260 {}
N 520 260 520 290 {}
N 520 350 520 380 {}
N 520 380 520 410 {}
N 520 470 520 540 {}
N 1660 0 1660 50 {}
N 1660 110 1660 140 {}
N 1660 140 1660 170 {}
N 1660 230 1660 260 {}
N 1660 260 1660 290 {}
N 1660 350 1660 380 {}
N 1660 380 1660 410 {}
N 1660 470 1660 540 {}
N 900 140 900 200 {}
N 800 140 900 140 {}
N 520 140 800 140 {}
N 1280 140 1280 200 {}
N 1280 140 1380 140 {}
N 1380 140 1660 140 {}
N 900 260 900 290 {}
N 900 290 980 290 {}
N 980 290 1090 290 {}
N 1090 290 1280 290 {}
N 1280 260 1280 290 {}
N 1090 290 1090 350 {}
N 1090 410 1090 540 {}
N 400 0 520 0 {}
N 520 0 1660 0 {}
N 400 540 520 540 {}
N 520 540 1090 540 {}
N 1090 540 1660 540 {}
N 380 260 520 260 {}
N 1660 260 2500 260 {}
N 2500 60 2500 260 {}
N 2660 60 2660 240 {}
N 2500 60 2660 60 {}
N 2660 60 3010 60 {}
N 3010 60 3400 60 {}
N 3010 60 3010 90 {}
N 3400 60 3400 90 {}
N 3010 150 3010 190 {}
N 3400 150 3400 190 {}
N 3010 190 3400 190 {}
N 3400 210 3580 210 {}
N 3580 210 3750 210 {}
N 3750 210 3750 230 {}
N 3010 190 3010 230 {}
N 3400 210 3400 230 {}
N 3400 190 3400 210 {}
N 3010 290 3010 330 {}
N 3010 330 3400 330 {}
N 3400 290 3400 330 {}
N 3750 290 3750 330 {}
N 3750 330 3980 330 {}
N 3980 330 4080 330 {}
N 4080 330 4460 330 {}
N 4080 330 4080 360 {}
N 4460 330 4460 360 {}
N 4460 420 4460 450 {}
N 2660 300 2660 480 {}
N 2660 480 2810 480 {}
N 2810 480 4080 480 {}
N 4080 420 4080 480 {}
N 2660 700 2660 880 {}
N 2500 700 2660 700 {}
N 2660 700 3010 700 {}
N 3010 700 3400 700 {}
N 3010 700 3010 730 {}
N 3400 700 3400 730 {}
N 3010 790 3010 830 {}
N 3400 790 3400 830 {}
N 3010 830 3400 830 {}
N 3400 850 3580 850 {}
N 3580 850 3750 850 {}
N 3750 850 3750 870 {}
N 3010 830 3010 870 {}
N 3400 850 3400 870 {}
N 3400 830 3400 850 {}
N 3010 930 3010 970 {}
N 3010 970 3400 970 {}
N 3400 930 3400 970 {}
N 3750 930 3750 970 {}
N 3750 970 3980 970 {}
N 3980 970 4080 970 {}
N 4080 970 4460 970 {}
N 4080 970 4080 1000 {}
N 4460 970 4460 1000 {}
N 4460 1060 4460 1090 {}
N 2660 940 2660 1120 {}
N 2660 1120 2810 1120 {}
N 2810 1120 4080 1120 {}
N 4080 1060 4080 1120 {}
N 520 640 520 670 {}
N 520 730 520 745 {}
N 520 745 520 760 {}
N 520 820 520 850 {}
N 460 700 480 700 {}
N 460 700 460 745 {}
N 460 745 460 790 {}
N 460 790 480 790 {}
N 460 745 520 745 {}
N 150 640 520 640 {}
N 520 640 920 640 {}
N 920 640 920 690 {}
N 920 750 920 790 {}
N 920 640 1300 640 {}
N 1300 640 1300 690 {}
N 1300 750 1300 790 {}
N 920 790 1300 790 {}
N 520 1090 520 1120 {}
N 520 1180 520 1195 {}
N 520 1195 520 1210 {}
N 520 1270 520 1300 {}
N 460 1150 480 1150 {}
N 460 1150 460 1195 {}
N 460 1195 460 1240 {}
N 460 1240 480 1240 {}
N 460 1195 520 1195 {}
N 1160 850 1160 940 {}
N 1160 1000 1160 1040 {}
N 1410 850 1410 940 {}
N 1410 1000 1410 1040 {}
N 1660 850 1660 940 {}
N 1660 1000 1660 1040 {}
N 1910 850 1910 940 {}
N 1910 1000 1910 1040 {}
N 2160 850 2160 940 {}
N 2160 1000 2160 1040 {}
N 1280 1040 1280 1080 {}
N 1280 1140 1280 1235 {}
N 1530 1040 1530 1080 {}
N 1530 1140 1530 1235 {}
N 1780 1040 1780 1080 {}
N 1780 1140 1780 1235 {}
N 2030 1040 2030 1080 {}
N 2030 1140 2030 1235 {}
N 2280 1040 2280 1080 {}
N 2280 1140 2280 1235 {}
N 150 850 520 850 {}
N 520 850 1060 850 {}
N 1060 850 1160 850 {}
N 1160 850 1410 850 {}
N 1410 850 1660 850 {}
N 1660 850 1910 850 {}
N 1910 850 2160 850 {}
N 1060 850 1060 1235 {}
N 1060 1235 1280 1235 {}
N 1280 1235 1530 1235 {}
N 1530 1235 1780 1235 {}
N 1780 1235 2030 1235 {}
N 2030 1235 2280 1235 {}
N 1160 1040 1280 1040 {}
N 1280 1040 1410 1040 {}
N 1410 1040 1530 1040 {}
N 1530 1040 1660 1040 {}
N 1660 1040 1780 1040 {}
N 1780 1040 1910 1040 {}
N 1910 1040 2030 1040 {}
N 2030 1040 2160 1040 {}
N 2160 1040 2280 1040 {}
N 2280 1040 2360 1040 {}
N 1160 1300 1160 1390 {}
N 1160 1450 1160 1490 {}
N 1410 1300 1410 1390 {}
N 1410 1450 1410 1490 {}
N 1660 1300 1660 1390 {}
N 1660 1450 1660 1490 {}
N 1910 1300 1910 1390 {}
N 1910 1450 1910 1490 {}
N 2160 1300 2160 1390 {}
N 2160 1450 2160 1490 {}
N 1280 1490 1280 1530 {}
N 1280 1590 1280 1685 {}
N 1530 1490 1530 1530 {}
N 1530 1590 1530 1685 {}
N 1780 1490 1780 1530 {}
N 1780 1590 1780 1685 {}
N 2030 1490 2030 1530 {}
N 2030 1590 2030 1685 {}
N 2280 1490 2280 1530 {}
N 2280 1590 2280 1685 {}
N 150 1300 520 1300 {}
N 520 1300 1060 1300 {}
N 1060 1300 1160 1300 {}
N 1160 1300 1410 1300 {}
N 1410 1300 1660 1300 {}
N 1660 1300 1910 1300 {}
N 1910 1300 2160 1300 {}
N 1060 1300 1060 1685 {}
N 1060 1685 1280 1685 {}
N 1280 1685 1530 1685 {}
N 1530 1685 1780 1685 {}
N 1780 1685 2030 1685 {}
N 2030 1685 2280 1685 {}
N 1160 1490 1280 1490 {}
N 1280 1490 1410 1490 {}
N 1410 1490 1530 1490 {}
N 1530 1490 1660 1490 {}
N 1660 1490 1780 1490 {}
N 1780 1490 1910 1490 {}
N 1910 1490 2030 1490 {}
N 2030 1490 2160 1490 {}
N 2160 1490 2280 1490 {}
N 2280 1490 2360 1490 {}
N 520 1840 520 1910 {}
N 520 2270 520 2380 {}
N 520 1970 520 2040 {}
N 520 2040 520 2090 {}
N 520 2090 520 2210 {}
N 520 2090 860 2090 {}
N 1090 1840 1090 1910 {}
N 1090 1970 1090 2010 {}
N 900 2010 900 2060 {}
N 900 2010 1000 2010 {}
N 1000 2010 1090 2010 {}
N 1090 2010 1280 2010 {}
N 1280 2010 1280 2060 {}
N 900 2120 900 2160 {}
N 900 2160 900 2195 {}
N 900 2195 900 2210 {}
N 1280 2120 1280 2160 {}
N 1280 2160 1280 2195 {}
N 1280 2195 1280 2210 {}
N 840 2240 860 2240 {}
N 840 2195 840 2240 {}
N 840 2195 900 2195 {}
N 1220 2240 1240 2240 {}
N 1220 2195 1220 2240 {}
N 1220 2195 1280 2195 {}
N 900 2270 900 2380 {}
N 1280 2270 1280 2380 {}
N 1680 1840 1680 1910 {}
N 1880 1840 1880 1910 {}
N 2220 1840 2220 1910 {}
N 1820 1940 1840 1940 {}
N 1820 1940 1820 1985 {}
N 1820 1985 1880 1985 {}
N 1880 1970 1880 1985 {}
N 1720 1940 1820 1940 {}
N 1880 2010 2160 2010 {}
N 2160 1940 2160 2010 {}
N 2160 1940 2180 1940 {}
N 1680 1970 1680 1990 {}
N 2220 1970 2220 1990 {}
N 2640 1840 2640 1910 {}
N 2840 1840 2840 1910 {}
N 3200 1840 3200 1910 {}
N 2640 2270 2640 2380 {}
N 2840 2270 2840 2380 {}
N 3200 2270 3200 2380 {}
N 2640 1970 2640 2090 {}
N 2640 2090 2640 2210 {}
N 2840 1970 2840 1985 {}
N 2840 1985 2840 2010 {}
N 2840 2010 2840 2160 {}
N 2840 2160 2840 2210 {}
N 3200 1970 3200 2090 {}
N 3200 2090 3200 2210 {}
N 2780 1940 2800 1940 {}
N 2780 1940 2780 1985 {}
N 2780 1985 2840 1985 {}
N 2680 1940 2780 1940 {}
N 2840 2010 3140 2010 {}
N 3140 1940 3140 2010 {}
N 3140 1940 3160 1940 {}
N 1880 1985 1880 2010 {}
N 1880 2010 1880 2060 {}
N 1880 2060 1880 2090 {}
N 1880 2090 2640 2090 {}
N 3620 2270 3620 2380 {}
N 3820 2270 3820 2380 {}
N 4160 2270 4160 2380 {}
N 3760 2240 3780 2240 {}
N 3760 2195 3760 2240 {}
N 3760 2195 3820 2195 {}
N 3820 2195 3820 2210 {}
N 3660 2240 3760 2240 {}
N 3820 2170 4100 2170 {}
N 4100 2170 4100 2240 {}
N 4100 2240 4120 2240 {}
N 3200 2090 3300 2090 {}
N 3300 2090 3820 2090 {}
N 3820 2090 3820 2170 {}
N 3820 2170 3820 2195 {}
N 3620 2180 3620 2210 {}
N 4160 2180 4160 2210 {}
N 400 1840 520 1840 {}
N 520 1840 1090 1840 {}
N 1090 1840 1680 1840 {}
N 1680 1840 1880 1840 {}
N 1880 1840 2220 1840 {}
N 2220 1840 2640 1840 {}
N 2640 1840 2840 1840 {}
N 2840 1840 3200 1840 {}
N 3200 1840 4160 1840 {}
N 400 2380 520 2380 {}
N 520 2380 900 2380 {}
N 900 2380 1280 2380 {}
N 1280 2380 2640 2380 {}
N 2640 2380 2840 2380 {}
N 2840 2380 3200 2380 {}
N 3200 2380 3620 2380 {}
N 3620 2380 3820 2380 {}
N 3820 2380 4160 2380 {}
C {devices/lab_pin.sym} 480 80 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 200 0 0 {name=l2 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 480 320 0 0 {name=l3 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 480 440 0 0 {name=l4 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l6 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l7 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l8 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 860 230 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1050 380 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 800 140 0 0 {name=l12 sig_type=std_logic lab=f1}
C {devices/lab_wire.sym} 1380 140 0 1 {name=l13 sig_type=std_logic lab=f2}
C {devices/lab_wire.sym} 980 290 0 0 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 520 380 0 0 {name=l15 sig_type=std_logic lab=s1}
C {devices/lab_wire.sym} 1660 380 0 0 {name=l16 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2970 120 0 0 {name=l17 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 3360 120 0 0 {name=l18 sig_type=std_logic lab=cm2_b}
C {devices/lab_pin.sym} 2970 260 0 0 {name=l19 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 3360 260 0 0 {name=l20 sig_type=std_logic lab=cm1_b}
C {devices/lab_pin.sym} 4420 390 0 0 {name=l21 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 4040 390 0 0 {name=l22 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 3010 330 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4460 450 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 2810 480 0 1 {name=l25 sig_type=std_logic lab=vctl}
C {devices/lab_wire.sym} 3580 210 0 1 {name=l26 sig_type=std_logic lab=ap}
C {devices/lab_wire.sym} 3980 330 0 1 {name=l27 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2970 760 0 0 {name=l28 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 3360 760 0 0 {name=l29 sig_type=std_logic lab=cm2_b}
C {devices/lab_pin.sym} 2970 900 0 0 {name=l30 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 3360 900 0 0 {name=l31 sig_type=std_logic lab=cm1_b}
C {devices/lab_pin.sym} 4420 1030 0 0 {name=l32 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 4040 1030 0 0 {name=l33 sig_type=std_logic lab=cm2}
C {devices/lab_pin.sym} 2500 700 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3010 970 0 0 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4460 1090 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {devices/lab_wire.sym} 2810 1120 0 1 {name=l37 sig_type=std_logic lab=vctl}
C {devices/lab_wire.sym} 3580 850 0 1 {name=l38 sig_type=std_logic lab=an}
C {devices/lab_wire.sym} 3980 970 0 1 {name=l39 sig_type=std_logic lab=bn}
C {devices/lab_wire.sym} 460 745 0 0 {name=l40 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 920 790 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 460 1195 0 0 {name=l42 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l43 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 2360 1040 0 1 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2360 1490 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 1940 0 0 {name=l46 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 480 2240 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1240 2090 0 0 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 520 2040 0 0 {name=l49 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 1050 1940 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 1000 2010 0 0 {name=l51 sig_type=std_logic lab=sa}
C {devices/lab_wire.sym} 900 2160 0 0 {name=l52 sig_type=std_logic lab=db}
C {devices/lab_wire.sym} 1280 2160 0 0 {name=l53 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1680 1990 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2220 1990 0 1 {name=l55 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2680 2240 0 1 {name=l56 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2800 2240 0 0 {name=l57 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3160 2240 0 0 {name=l58 sig_type=std_logic lab=da}
C {devices/lab_wire.sym} 1880 2060 0 0 {name=l59 sig_type=std_logic lab=cp}
C {devices/lab_wire.sym} 2840 2160 0 0 {name=l60 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 3300 2090 0 1 {name=l61 sig_type=std_logic lab=cg}
C {devices/lab_pin.sym} 3620 2180 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 4160 2180 0 1 {name=l63 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 400 1840 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 2380 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {Input common-mode loop. The integrator tail is compared with a replica biased at vcmi, and matched sinks and
sources on inp and inn pull the common mode back. No switch or capacitor touches the inputs, so no charge
follows the OTA offset.} 500 1770 0 0 0.25 0.25 {}
