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
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1500 0 0 {name=CIP2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l319 lab=inp}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l320 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 760 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1500 0 0 {name=CIP3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l321 lab=inp}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l322 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CIP4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l323 lab=inp}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l324 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1500 0 0 {name=CIP5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1470 0 1 {name=l325 lab=inp}
C {devices/lab_pin.sym} 1900 1530 0 1 {name=l326 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1960 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1500 0 0 {name=CIP6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1470 0 1 {name=l327 lab=inp}
C {devices/lab_pin.sym} 2300 1530 0 1 {name=l328 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 2360 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=CIP7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l329 lab=inp}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l330 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 360 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1700 0 0 {name=CIP8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l331 lab=inp}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l332 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1700 0 0 {name=CIP9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1670 0 1 {name=l333 lab=inp}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l334 lab=outn}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1900 0 0 {name=CIN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1870 0 1 {name=l341 lab=inn}
C {devices/lab_pin.sym} 300 1930 0 1 {name=l342 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1900 0 0 {name=CIN2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1870 0 1 {name=l343 lab=inn}
C {devices/lab_pin.sym} 700 1930 0 1 {name=l344 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 760 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1900 0 0 {name=CIN3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1870 0 1 {name=l345 lab=inn}
C {devices/lab_pin.sym} 1100 1930 0 1 {name=l346 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1160 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1900 0 0 {name=CIN4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1870 0 1 {name=l347 lab=inn}
C {devices/lab_pin.sym} 1500 1930 0 1 {name=l348 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1560 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1900 0 0 {name=CIN5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1870 0 1 {name=l349 lab=inn}
C {devices/lab_pin.sym} 1900 1930 0 1 {name=l350 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1960 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1900 0 0 {name=CIN6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1870 0 1 {name=l351 lab=inn}
C {devices/lab_pin.sym} 2300 1930 0 1 {name=l352 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 2360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2100 0 0 {name=CIN7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2070 0 1 {name=l353 lab=inn}
C {devices/lab_pin.sym} 300 2130 0 1 {name=l354 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 360 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2100 0 0 {name=CIN8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2070 0 1 {name=l355 lab=inn}
C {devices/lab_pin.sym} 700 2130 0 1 {name=l356 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2100 0 0 {name=CIN9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2070 0 1 {name=l357 lab=inn}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l358 lab=outp}
T {Cint unit, 9 a side make 16.4 pF to lift the loop gain at ss, -40 C; top plate on the summing node} 1160 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2300 0 0 {name=CRP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l365 lab=rp}
C {devices/lab_pin.sym} 300 2330 0 1 {name=l366 lab=VSS}
T {input refresh, 1.8 pF against 16.4 pF each ring period, time constant 2.5 to 3 us} 360 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2300 0 0 {name=CRN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2270 0 1 {name=l367 lab=rn}
C {devices/lab_pin.sym} 700 2330 0 1 {name=l368 lab=VSS}
T {input refresh, 1.8 pF against 16.4 pF each ring period, time constant 2.5 to 3 us} 760 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2300 0 0 {name=CV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2270 0 1 {name=l369 lab=vcmi}
C {devices/lab_pin.sym} 1100 2330 0 1 {name=l370 lab=VSS}
T {vcmi reservoir, holds the refresh charge against the 0.55 Mohm source} 1160 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2300 0 0 {name=CV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2270 0 1 {name=l371 lab=vcmi}
C {devices/lab_pin.sym} 1500 2330 0 1 {name=l372 lab=VSS}
T {vcmi reservoir, holds the refresh charge against the 0.55 Mohm source} 1560 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2300 0 0 {name=MRVP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 2270 0 1 {name=l373 lab=rp}
C {devices/lab_pin.sym} 1920 2330 0 1 {name=l374 lab=vcmi}
C {devices/lab_pin.sym} 1880 2300 0 0 {name=l375 lab=cm1}
C {devices/lab_pin.sym} 1920 2300 0 1 {name=l376 lab=VSS}
T {lvt as the transfer switches, 1.8 pF within the cm1 slot at ss, -40 C} 1960 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2300 0 0 {name=MRIP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 2270 0 1 {name=l377 lab=rp}
C {devices/lab_pin.sym} 2320 2330 0 1 {name=l378 lab=inp}
C {devices/lab_pin.sym} 2280 2300 0 0 {name=l379 lab=cm2}
C {devices/lab_pin.sym} 2320 2300 0 1 {name=l380 lab=VSS}
T {lvt as the transfer switches; shares in cm2, never during transfer} 2360 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2500 0 0 {name=MRVN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 1 {name=l381 lab=rn}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l382 lab=vcmi}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l383 lab=cm1}
C {devices/lab_pin.sym} 320 2500 0 1 {name=l384 lab=VSS}
T {lvt as the transfer switches, 1.8 pF within the cm1 slot at ss, -40 C} 360 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2500 0 0 {name=MRIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 2470 0 1 {name=l385 lab=rn}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l386 lab=inn}
C {devices/lab_pin.sym} 680 2500 0 0 {name=l387 lab=cm2}
C {devices/lab_pin.sym} 720 2500 0 1 {name=l388 lab=VSS}
T {lvt as the transfer switches; shares in cm2, never during transfer} 760 2440 0 0 0.2 0.2 {}
