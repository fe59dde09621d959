v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 0 100 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 0 120 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} 0 140 0 0 {name=p8 lab=ncas}
C {devices/ipin.sym} 0 160 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} 0 180 0 0 {name=p10 lab=pcas}
C {devices/ipin.sym} 0 200 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} 0 220 0 0 {name=p12 lab=vcmi}
C {devices/ipin.sym} 0 240 0 0 {name=p13 lab=cm1}
C {devices/ipin.sym} 0 260 0 0 {name=p14 lab=cm1_b}
C {devices/ipin.sym} 0 280 0 0 {name=p15 lab=cm2}
C {devices/ipin.sym} 0 300 0 0 {name=p16 lab=cm2_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M1 L=1.0 W=60.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=f1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 280 100 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=VSS}
T {lvt for tail headroom at VDD/2; 60 um2 for 1 mV offset; weak inversion for gm} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M2 L=1.0 W=60.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=f2}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=VSS}
T {lvt for tail headroom at VDD/2; 60 um2 for 1 mV offset; weak inversion for gm} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MT L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l12 lab=VSS}
T {tail, 14 uA from nbias at tt} 1160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP1 L=2 W=72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l14 lab=f1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l16 lab=VDD}
T {fold source, 13.4 uA from pbias at tt} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MP2 L=2 W=72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l18 lab=f2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l20 lab=VDD}
T {fold source, 13.4 uA from pbias at tt} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MPC1 L=1 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l21 lab=f1}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l22 lab=outn}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l23 lab=pcas}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l24 lab=VDD}
T {cascode, 6.3 uA, about half width at half the current} 2360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPC2 L=1 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=f2}
C {devices/lab_pin.sym} 320 330 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l27 lab=pcas}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=VDD}
T {cascode, 6.3 uA, about half width at half the current} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNC1 L=1 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 720 330 0 1 {name=l30 lab=s1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l31 lab=ncas}
C {devices/lab_pin.sym} 720 300 0 1 {name=l32 lab=VSS}
T {cascode, mirror width for ncas, 6.3 uA} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNC2 L=1 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l34 lab=s2}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l35 lab=ncas}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l36 lab=VSS}
T {cascode, mirror width for ncas, 6.3 uA} 1160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN1 L=2 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l37 lab=s1}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l39 lab=vctl}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
T {sink, CMFB sets it within 20 mV of nbias} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MN2 L=2 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l41 lab=s2}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l43 lab=vctl}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l44 lab=VSS}
T {sink, CMFB sets it within 20 mV of nbias} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=CCP model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 1 {name=l49 lab=vctl}
C {devices/lab_pin.sym} 700 530 0 1 {name=l50 lab=outp}
T {CMFB sense, 100 fF} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=CCN model=cap_mim_m3_1 W=7.0 L=7.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l51 lab=vctl}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l52 lab=outn}
T {CMFB sense, 100 fF} 1160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CSP model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l53 lab=bp}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l54 lab=ap}
T {CMFB refresh, 50 fF} 1560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 500 0 0 {name=CSN model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l55 lab=bn}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l56 lab=an}
T {CMFB refresh, 50 fF} 1960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 500 0 0 {name=MSVNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l57 lab=ap}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l59 lab=cm1}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l60 lab=VSS}
T {minimum switch, 50 fF refresh} 2360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MSVPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 320 730 0 1 {name=l62 lab=ap}
C {devices/lab_pin.sym} 280 700 0 0 {name=l63 lab=cm1_b}
C {devices/lab_pin.sym} 320 700 0 1 {name=l64 lab=VDD}
T {minimum switch, 50 fF refresh} 360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 700 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l65 lab=bp}
C {devices/lab_pin.sym} 720 730 0 1 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 680 700 0 0 {name=l67 lab=cm1}
C {devices/lab_pin.sym} 720 700 0 1 {name=l68 lab=VSS}
T {lvt, passes nbias at ss, -40 C} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 700 0 0 {name=MSONP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l69 lab=ap}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l70 lab=outp}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l71 lab=cm2}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l72 lab=VSS}
T {minimum switch, 50 fF refresh} 1160 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MSOPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l74 lab=ap}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l75 lab=cm2_b}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l76 lab=VDD}
T {minimum switch, 50 fF refresh} 1560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 700 0 0 {name=MSCP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l77 lab=bp}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l78 lab=vctl}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l79 lab=cm2}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l80 lab=VSS}
T {lvt, passes vctl at ss, -40 C} 1960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 700 0 0 {name=MSVNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l81 lab=an}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l82 lab=vcm}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l83 lab=cm1}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l84 lab=VSS}
T {minimum switch, 50 fF refresh} 2360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MSVPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 320 930 0 1 {name=l86 lab=an}
C {devices/lab_pin.sym} 280 900 0 0 {name=l87 lab=cm1_b}
C {devices/lab_pin.sym} 320 900 0 1 {name=l88 lab=VDD}
T {minimum switch, 50 fF refresh} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l89 lab=bn}
C {devices/lab_pin.sym} 720 930 0 1 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 680 900 0 0 {name=l91 lab=cm1}
C {devices/lab_pin.sym} 720 900 0 1 {name=l92 lab=VSS}
T {lvt, passes nbias at ss, -40 C} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 900 0 0 {name=MSONN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l93 lab=an}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l94 lab=outn}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l95 lab=cm2}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l96 lab=VSS}
T {minimum switch, 50 fF refresh} 1160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MSOPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l98 lab=an}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l99 lab=cm2_b}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l100 lab=VDD}
T {minimum switch, 50 fF refresh} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 900 0 0 {name=MSCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l101 lab=bn}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l102 lab=vctl}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l103 lab=cm2}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l104 lab=VSS}
T {lvt, passes vctl at ss, -40 C} 1960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=MR1P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 870 0 1 {name=l105 lab=xp}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l106 lab=inp}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l107 lab=xp}
C {devices/lab_pin.sym} 2320 900 0 1 {name=l108 lab=xp}
T {pseudo-resistor, above 1 Gohm near zero bias} 2360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MR2P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l109 lab=xp}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l110 lab=vcmi}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l111 lab=xp}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l112 lab=xp}
T {pseudo-resistor, above 1 Gohm near zero bias} 360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MR1N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l113 lab=xn}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l114 lab=inn}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l115 lab=xn}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l116 lab=xn}
T {pseudo-resistor, above 1 Gohm near zero bias} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1100 0 0 {name=MR2N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l117 lab=xn}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l118 lab=vcmi}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l119 lab=xn}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l120 lab=xn}
T {pseudo-resistor, above 1 Gohm near zero bias} 1160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=CIP1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l317 lab=inp}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l318 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1500 0 0 {name=CIP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l319 lab=inp}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l320 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1500 0 0 {name=CIP3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l321 lab=inp}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l322 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CIP4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l323 lab=inp}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l324 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1500 0 0 {name=CIP5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1470 0 1 {name=l325 lab=inp}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l326 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1500 0 0 {name=CIP6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l327 lab=inp}
C {devices/lab_pin.sym} 2300 1530 0 1 {name=l328 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 2360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=CIP7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l329 lab=inp}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l330 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1700 0 0 {name=CIP8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l331 lab=inp}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l332 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1700 0 0 {name=CIP9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1670 0 1 {name=l333 lab=inp}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l334 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1900 0 0 {name=CIN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1870 0 1 {name=l341 lab=inn}
C {devices/lab_pin.sym} 300 1930 0 1 {name=l342 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1900 0 0 {name=CIN2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1870 0 1 {name=l343 lab=inn}
C {devices/lab_pin.sym} 700 1930 0 1 {name=l344 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1900 0 0 {name=CIN3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1870 0 1 {name=l345 lab=inn}
C {devices/lab_pin.sym} 1100 1930 0 1 {name=l346 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1900 0 0 {name=CIN4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1870 0 1 {name=l347 lab=inn}
C {devices/lab_pin.sym} 1500 1930 0 1 {name=l348 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1560 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1900 0 0 {name=CIN5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1870 0 1 {name=l349 lab=inn}
C {devices/lab_pin.sym} 1900 1930 0 1 {name=l350 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1960 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1900 0 0 {name=CIN6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1870 0 1 {name=l351 lab=inn}
C {devices/lab_pin.sym} 2300 1930 0 1 {name=l352 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 2360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2100 0 0 {name=CIN7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2070 0 1 {name=l353 lab=inn}
C {devices/lab_pin.sym} 300 2130 0 1 {name=l354 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 360 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2100 0 0 {name=CIN8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2070 0 1 {name=l355 lab=inn}
C {devices/lab_pin.sym} 700 2130 0 1 {name=l356 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2100 0 0 {name=CIN9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=l357 lab=inn}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l358 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1160 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2300 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2270 0 1 {name=l369 lab=vcmi}
C {devices/lab_pin.sym} 1100 2330 0 1 {name=l370 lab=VSS}
T {vcmi filter, 3.6 pF on the 0.55 Mohm source, which keeps supply ripple off the replica gate} 1160 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2300 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2270 0 1 {name=l371 lab=vcmi}
C {devices/lab_pin.sym} 1500 2330 0 1 {name=l372 lab=VSS}
T {vcmi filter, 3.6 pF on the 0.55 Mohm source, which keeps supply ripple off the replica gate} 1560 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2700 0 0 {name=MRT L=1 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l373 lab=VDD}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l374 lab=rt}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l375 lab=vcmi}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l376 lab=VSS}
T {replica of one input device at vcmi and at the pair's current density, so rt is the tail voltage that the wanted input common mode gives} 360 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2700 0 0 {name=MRB L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l377 lab=rt}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l379 lab=nbias}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l380 lab=VSS}
T {replica bias, an eighth of the tail as MRT is of the pair} 760 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2700 0 0 {name=MAT L=2 W=10.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2670 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 1120 2730 0 1 {name=l382 lab=sa}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l383 lab=pbias}
C {devices/lab_pin.sym} 1120 2700 0 1 {name=l384 lab=VDD}
T {sense pair tail, 2 uA from pbias} 1160 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2700 0 0 {name=MA1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l385 lab=sa}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l386 lab=da}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l387 lab=tail}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l388 lab=sa}
T {sense of the integrator tail; lvt in its own well keeps MAT in saturation at ss, -40 C} 1560 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 2700 0 0 {name=MA2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 2670 0 1 {name=l389 lab=sa}
C {devices/lab_pin.sym} 1920 2730 0 1 {name=l390 lab=db}
C {devices/lab_pin.sym} 1880 2700 0 0 {name=l391 lab=rt}
C {devices/lab_pin.sym} 1920 2700 0 1 {name=l392 lab=sa}
T {sense of the replica, matched to MA1} 1960 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2700 0 0 {name=MM1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2670 0 1 {name=l393 lab=da}
C {devices/lab_pin.sym} 2320 2730 0 1 {name=l394 lab=VSS}
C {devices/lab_pin.sym} 2280 2700 0 0 {name=l395 lab=da}
C {devices/lab_pin.sym} 2320 2700 0 1 {name=l396 lab=VSS}
T {takes MA1's current} 2360 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2900 0 0 {name=MM2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l397 lab=cg}
C {devices/lab_pin.sym} 320 2930 0 1 {name=l398 lab=VSS}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l399 lab=da}
C {devices/lab_pin.sym} 320 2900 0 1 {name=l400 lab=VSS}
T {MA1's current out of the sink gate} 360 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2900 0 0 {name=MM3 L=2 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2870 0 1 {name=l401 lab=cp}
C {devices/lab_pin.sym} 720 2930 0 1 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 680 2900 0 0 {name=l403 lab=da}
C {devices/lab_pin.sym} 720 2900 0 1 {name=l404 lab=VSS}
T {1.1 times MA1's current out of the source gate, so MPD keeps 0.1 of it at balance} 760 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2900 0 0 {name=MM4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2870 0 1 {name=l405 lab=db}
C {devices/lab_pin.sym} 1120 2930 0 1 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 1080 2900 0 0 {name=l407 lab=db}
C {devices/lab_pin.sym} 1120 2900 0 1 {name=l408 lab=VSS}
T {takes MA2's current} 1160 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2900 0 0 {name=MM5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 1 {name=l409 lab=dp}
C {devices/lab_pin.sym} 1520 2930 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l411 lab=db}
C {devices/lab_pin.sym} 1520 2900 0 1 {name=l412 lab=VSS}
T {MA2's current to the PMOS mirror} 1560 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2900 0 0 {name=MP5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2870 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 1920 2930 0 1 {name=l414 lab=dp}
C {devices/lab_pin.sym} 1880 2900 0 0 {name=l415 lab=dp}
C {devices/lab_pin.sym} 1920 2900 0 1 {name=l416 lab=VDD}
T {PMOS mirror input} 1960 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2900 0 0 {name=MP6 L=2 W=4.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2870 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 2320 2930 0 1 {name=l418 lab=cg}
C {devices/lab_pin.sym} 2280 2900 0 0 {name=l419 lab=dp}
C {devices/lab_pin.sym} 2320 2900 0 1 {name=l420 lab=VDD}
T {1.1 times MA2's current into the sink gate, so MD keeps 0.1 of it at balance} 2360 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3100 0 0 {name=MP7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3070 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 320 3130 0 1 {name=l422 lab=cp}
C {devices/lab_pin.sym} 280 3100 0 0 {name=l423 lab=dp}
C {devices/lab_pin.sym} 320 3100 0 1 {name=l424 lab=VDD}
T {MA2's current into the source gate} 360 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3100 0 0 {name=MD L=5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3070 0 1 {name=l425 lab=cg}
C {devices/lab_pin.sym} 720 3130 0 1 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 680 3100 0 0 {name=l427 lab=cg}
C {devices/lab_pin.sym} 720 3100 0 1 {name=l428 lab=VSS}
T {sink master, five times the sinks' W/L; 100 nA at balance puts the gate pole above 3 times the loop crossing} 760 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3100 0 0 {name=MPD L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3070 0 1 {name=l429 lab=VDD}
C {devices/lab_pin.sym} 1120 3130 0 1 {name=l430 lab=cp}
C {devices/lab_pin.sym} 1080 3100 0 0 {name=l431 lab=cp}
C {devices/lab_pin.sym} 1120 3100 0 1 {name=l432 lab=VDD}
T {source master, five times the sources' W/L} 1160 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3100 0 0 {name=MKP L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3070 0 1 {name=l433 lab=inp}
C {devices/lab_pin.sym} 1520 3130 0 1 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 1480 3100 0 0 {name=l435 lab=cg}
C {devices/lab_pin.sym} 1520 3100 0 1 {name=l436 lab=VSS}
T {common-mode sink, 20 nA at balance, more when the common mode is high; 40 um2 holds its error near 0.2 nA} 1560 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3100 0 0 {name=MKN L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3070 0 1 {name=l437 lab=inn}
C {devices/lab_pin.sym} 1920 3130 0 1 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 1880 3100 0 0 {name=l439 lab=cg}
C {devices/lab_pin.sym} 1920 3100 0 1 {name=l440 lab=VSS}
T {common-mode sink, matched to MKP} 1960 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3100 0 0 {name=MQP L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 3070 0 1 {name=l441 lab=VDD}
C {devices/lab_pin.sym} 2320 3130 0 1 {name=l442 lab=inp}
C {devices/lab_pin.sym} 2280 3100 0 0 {name=l443 lab=cp}
C {devices/lab_pin.sym} 2320 3100 0 1 {name=l444 lab=VDD}
T {common-mode source, 20 nA at balance, more when the common mode is low; 80 um2 holds its error near 0.3 nA} 2360 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3300 0 0 {name=MQN L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3270 0 1 {name=l445 lab=VDD}
C {devices/lab_pin.sym} 320 3330 0 1 {name=l446 lab=inn}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l447 lab=cp}
C {devices/lab_pin.sym} 320 3300 0 1 {name=l448 lab=VDD}
T {common-mode source, matched to MQP} 360 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2100 0 0 {name=CIP10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2070 0 1 {name=l449 lab=inp}
C {devices/lab_pin.sym} 1500 2130 0 1 {name=l450 lab=outn}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1560 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 2100 0 0 {name=CIN10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 2070 0 1 {name=l451 lab=inn}
C {devices/lab_pin.sym} 1900 2130 0 1 {name=l452 lab=outp}
T {Cint unit, 10 a side make 18.2 pF, for loop gain 0.2 to 0.5 without the extracted coupling over the plates; top plate on the summing node} 1960 2040 0 0 0.2 0.2 {}
T {Input common-mode loop. The integrator tail is compared with a replica biased at vcmi, and matched sinks and sources on inp and inn pull the common mode back. No switch or capacitor touches the inputs, so no charge follows the OTA offset.} 300 2560 0 0 0.25 0.25 {}
