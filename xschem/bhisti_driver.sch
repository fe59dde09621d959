v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=ctlp}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=ctln}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} 0 100 0 0 {name=p6 lab=ncas}
C {devices/ipin.sym} 0 120 0 0 {name=p7 lab=pbias}
C {devices/ipin.sym} 0 140 0 0 {name=p8 lab=pcas}
C {devices/opin.sym} 0 160 0 0 {name=p9 lab=vregp}
C {devices/opin.sym} 0 180 0 0 {name=p10 lab=vregn}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MT1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1 lab=s1}
C {devices/lab_pin.sym} 320 130 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 280 100 0 0 {name=l3 lab=nt}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=VSS}
T {tail half, half the Vgs/R copy} 350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=s2}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=nt}
C {devices/lab_pin.sym} 720 100 0 0 {name=l8 lab=VSS}
T {tail half, half the Vgs/R copy} 750 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=RDEG W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l9 lab=s1}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l10 lab=s2}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l11 lab=VSS}
T {degeneration, sets Kvco/f at lock} 1150 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 100 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l12 lab=ctl}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l14 lab=ctlp}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l15 lab=VSS}
T {input pair, lvt for source headroom} 1550 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l18 lab=ctln}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l19 lab=VSS}
T {input pair, lvt for source headroom} 1950 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MFL L=4.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l20 lab=fl}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l23 lab=VSS}
T {floor current, about 15% of range} 2350 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MFLC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=l24 lab=ctl}
C {devices/lab_pin.sym} 320 380 0 0 {name=l25 lab=fl}
C {devices/lab_pin.sym} 280 350 0 0 {name=l26 lab=ncas}
C {devices/lab_pin.sym} 320 350 0 0 {name=l27 lab=VSS}
T {floor cascode} 350 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 350 0 0 {name=MDIO L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 720 380 0 0 {name=l29 lab=ctl}
C {devices/lab_pin.sym} 680 350 0 0 {name=l30 lab=ctl}
C {devices/lab_pin.sym} 720 350 0 0 {name=l31 lab=VDD}
T {control diode, lvt for pair headroom, L=2 for the mirror ratio} 750 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 350 0 0 {name=MH L=2 W=28 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l33 lab=hm}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l34 lab=ctl}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l35 lab=VDD}
T {header, 7 times the diode} 1150 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 350 0 0 {name=MHC L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l36 lab=hm}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l37 lab=vregp}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l38 lab=pcg}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l39 lab=VDD}
T {header cascode, wide for low Vsg} 1550 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 350 0 0 {name=MPB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l41 lab=pcg}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l42 lab=pcg}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l43 lab=VDD}
T {cascode gate diode, long L sets header Vds} 1950 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 350 0 0 {name=MPBN L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 320 0 0 {name=l44 lab=pcgn}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2280 350 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 2320 350 0 0 {name=l47 lab=VSS}
T {cascode gate bias, 0.25 uA} 2350 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MPBNC L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l48 lab=pcg}
C {devices/lab_pin.sym} 320 630 0 0 {name=l49 lab=pcgn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 lab=ncas}
C {devices/lab_pin.sym} 320 600 0 0 {name=l51 lab=VSS}
T {cascode gate bias cascode} 350 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MCP L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 720 630 0 0 {name=l53 lab=cpm}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=ctl}
C {devices/lab_pin.sym} 720 600 0 0 {name=l55 lab=VDD}
T {copy of the control current} 750 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=MCPC L=0.5 W=1.4285714285714286 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l56 lab=cpm}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l57 lab=nfd}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l58 lab=pcg}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l59 lab=VDD}
T {copy cascode} 1150 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNF L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l60 lab=nfs}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l62 lab=nfd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l63 lab=VSS}
T {footer reference, gate from the top of its cascode} 1550 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MNFC L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l64 lab=nfd}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l65 lab=nfs}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l66 lab=ncas}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l67 lab=VSS}
T {cascode, 4 times wide for mirror Vds, matches the footer} 1950 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MFT L=2 W=8.75 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l68 lab=ft}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l70 lab=nfd}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l71 lab=VSS}
T {footer, 1.25 times the header copy} 2350 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MFTC L=1 W=35.0 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 0 {name=l72 lab=vregn}
C {devices/lab_pin.sym} 320 880 0 0 {name=l73 lab=ft}
C {devices/lab_pin.sym} 280 850 0 0 {name=l74 lab=ncas}
C {devices/lab_pin.sym} 320 850 0 0 {name=l75 lab=VSS}
T {footer cascode, same ratio as the reference; in triode at every corner, a series switch on ncas} 350 895 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 850 0 0 {name=CWP m=1 value=5f}
C {devices/lab_pin.sym} 700 820 0 0 {name=l76 lab=vregp}
C {devices/lab_pin.sym} 700 880 0 0 {name=l77 lab=VSS}
T {wire estimate} 750 895 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 850 0 0 {name=CWN m=1 value=5f}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l78 lab=vregn}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l79 lab=VSS}
T {wire estimate} 1150 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 850 0 0 {name=MVP L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l101 lab=va}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l102 lab=pbias}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l103 lab=VDD}
T {pbias copy, a quarter of the bias into MVA} 1550 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 850 0 0 {name=MVA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l104 lab=va}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l106 lab=vg}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l107 lab=VSS}
T {threshold device, low density so Vgs follows Vt} 1950 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 850 0 0 {name=RV W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 820 0 0 {name=l108 lab=vg}
C {devices/lab_pin.sym} 2300 880 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 2280 850 0 0 {name=l110 lab=VSS}
T {carries Vgs(MVA), about 0.6 uA at tt, sets the lock} 2350 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=MVB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l111 lab=vb}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l112 lab=vg}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l113 lab=va}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l114 lab=VSS}
T {follower closes the loop on MVA, lvt and wide so MVP keeps its Vds at the supply trough} 350 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 0 0 {name=MVD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l116 lab=vb}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l117 lab=vb}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l118 lab=VDD}
T {diode, lvt so MVB keeps its Vds at ss_cold} 750 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1100 0 0 {name=MVM L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l120 lab=nm}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l121 lab=vb}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l122 lab=VDD}
T {1:1 copy of the RV current, Vds held by MVMC} 1150 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MND L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l123 lab=nt}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l125 lab=nt}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l126 lab=VSS}
T {tail diode, two units of each tail so the copy holds at ss_cold} 1550 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1100 0 0 {name=MVMC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l127 lab=nm}
C {devices/lab_pin.sym} 1920 1130 0 0 {name=l128 lab=nt}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l129 lab=pcg}
C {devices/lab_pin.sym} 1920 1100 0 0 {name=l130 lab=VDD}
T {cascode on pcg like the header, cuts the supply tone on the tail copy} 1950 1145 0 0 0.2 0.2 {}
T {The pair drains carry no cascode because there is no room for one at ss, -40 C and 1.57 V. RDEG keeps their output resistance high.} 300 -200 0 0 0.3 0.3 {}
T {pcas is not used in this cut.} 300 -150 0 0 0.3 0.3 {}
T {The tails carry Vgs(MVA)/RV, not the bias current. A tail copied from nbias gave 0.63 times its tt ring current at ss_cold and 1.7 times at ff_hot, because the beta-multiplier bias does not follow 1/R, while the ring swing follows the thresholds. A threshold over a res_high_po follows both, so every corner locks near the middle of the control range.} 300 -100 0 0 0.3 0.3 {}
