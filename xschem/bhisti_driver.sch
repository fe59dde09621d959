v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The pair drains carry no cascode because there is no room for one at ss, -40 C and 1.57 V. RDEG keeps their output resistance high.} -60 -700 0 0 0.3 0.3 {}
T {pcas is not used in this cut.} -60 -650 0 0 0.3 0.3 {}
T {The tails carry Vgs(MVA)/RV, not the bias current. A tail copied from nbias gave 0.63 times its tt ring current at ss_cold and 1.7 times at ff_hot,
because the beta-multiplier bias does not follow 1/R, while the ring swing follows the thresholds. A threshold over a res_high_po follows both, so every corner locks
near the middle of the control range.} -60 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -60 -450 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -60 450 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -60 -300 0 0 {name=p3 lab=ctlp}
C {devices/ipin.sym} -60 -250 0 0 {name=p4 lab=ctln}
C {devices/ipin.sym} -60 -200 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -60 -150 0 0 {name=p6 lab=ncas}
C {devices/ipin.sym} -60 -100 0 0 {name=p7 lab=pbias}
C {devices/ipin.sym} -60 -50 0 0 {name=p8 lab=pcas}
C {devices/opin.sym} 3800 -60 0 0 {name=p9 lab=vregp}
C {devices/opin.sym} 3800 20 0 0 {name=p10 lab=vregn}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 300 0 0 {name=MT1 L=2 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail half, half the Vgs/R copy} 1628 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2000 300 0 0 {name=MT2 L=2 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail half, half the Vgs/R copy} 2028 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1840 100 2 0 {name=RDEG W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
T {degeneration, sets
Kvco/f at lock} 1878 54 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1600 -50 0 0 {name=M1 L=0.5 W=10 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, lvt for source
headroom} 1628 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2000 -50 0 0 {name=M2 L=0.5 W=10 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, lvt for source
headroom} 2028 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 300 0 0 {name=MFL L=4.5 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {floor current, about 15% of
range} 2328 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -50 0 0 {name=MFLC L=1 W=0.42 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {floor cascode} 2328 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 -350 0 0 {name=MDIO L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {control diode, lvt for pair
headroom, L=2 for the mirror
ratio} 1628 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3250 -350 0 0 {name=MH L=2 W=28 nf=7 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {header, 7 times the diode} 3278 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3250 -150 0 0 {name=MHC L=0.5 W=10 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {header cascode, wide for low
Vsg} 3278 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -350 0 0 {name=MPB L=4 W=0.42 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode gate diode, long L
sets header Vds} 228 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 300 0 0 {name=MPBN L=2 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode gate bias, 0.25 uA} 228 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 100 0 0 {name=MPBNC L=1 W=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode gate bias cascode} 228 128 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 -350 0 0 {name=MCP L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy of the control current} 2828 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2800 -150 0 0 {name=MCPC L=0.5 W=1.4285714285714286 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy cascode} 2828 -122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2840 300 0 1 {name=MNF L=2 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {footer reference, gate
from the top of its
cascode} 2798 328 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 100 0 0 {name=MNFC L=1 W=4 nf=4 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode, 4 times wide for
mirror Vds, matches the
footer} 2758 128 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3250 300 0 0 {name=MFT L=2 W=8.75 nf=9 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {footer, 1.25 times the header
copy} 3278 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3250 100 0 0 {name=MFTC L=1 W=35.0 nf=35 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {footer cascode, same ratio as
the reference; in triode at
every corner, a series switch
on ncas} 3278 128 0 0 0.2 0.2 {}
C {devices/capa.sym} 3650 200 0 0 {name=CWP m=1 value=5f}
T {wire estimate} 3665 234 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 200 0 0 {name=CWN m=1 value=5f}
T {wire estimate} 3515 234 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -350 0 0 {name=MVP L=2 W=1 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pbias copy, a quarter of the
bias into MVA} 628 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 640 300 0 1 {name=MVA L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {threshold device, low density
so Vgs follows Vt} 598 328 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 200 0 0 {name=RV W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
T {carries Vgs(MVA), about 0.6 uA
at tt, sets the lock} 935 236 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 -50 0 0 {name=MVB L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower closes the loop on
MVA, lvt and wide so MVP keeps
its Vds at the supply trough} 928 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -350 0 0 {name=MVD L=2 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode, lvt so MVB keeps its
Vds at ss_cold} 928 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -350 0 0 {name=MVM L=2 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 copy of the RV current,
Vds held by MVMC} 1228 -322 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 300 0 0 {name=MND L=2 W=1 nf=1 mult=2 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail diode, two units of each
tail so the copy holds at
ss_cold} 1228 328 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -150 0 0 {name=MVMC L=0.5 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode on pcg like the
header, cuts the supply tone
on the tail copy} 1228 -122 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l11 lab=ncas}
C {devices/lab_pin.sym} 180 300 0 0 {name=l12 lab=nbias}
C {devices/lab_wire.sym} 220 -120 0 0 {name=l13 lab=pcg}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l15 lab=pcg}
C {devices/lab_wire.sym} 920 40 0 0 {name=l16 lab=vg}
C {devices/lab_wire.sym} 1220 100 0 0 {name=l17 lab=nt}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l18 lab=ctlp}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l19 lab=ctln}
C {devices/lab_wire.sym} 1620 -160 0 0 {name=l20 lab=ctl}
C {devices/lab_wire.sym} 1620 100 0 0 {name=l21 lab=s1}
C {devices/lab_wire.sym} 2020 100 0 0 {name=l22 lab=s2}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l23 lab=ncas}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l25 lab=pcg}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l26 lab=ncas}
C {devices/lab_wire.sym} 2820 -40 0 0 {name=l27 lab=nfd}
C {devices/lab_pin.sym} 3230 -150 0 0 {name=l28 lab=pcg}
C {devices/lab_pin.sym} 3230 100 0 0 {name=l29 lab=ncas}
N 220 -380 220 -450 {}
N 180 -350 180 -260 {}
N 180 -260 220 -260 {}
N 220 -320 220 -260 {}
N 220 -260 220 70 {}
N 220 130 220 270 {}
N 220 330 220 450 {}
N 620 -380 620 -450 {}
N 920 -380 920 -450 {}
N 1220 -380 1220 -450 {}
N 620 -320 620 -50 {}
N 620 -50 620 270 {}
N 620 330 620 450 {}
N 620 -50 880 -50 {}
N 920 -320 920 -260 {}
N 920 -260 920 -80 {}
N 880 -350 880 -260 {}
N 880 -260 920 -260 {}
N 1180 -350 1180 -260 {}
N 1180 -260 920 -260 {}
N 920 -20 920 100 {}
N 920 100 920 170 {}
N 920 230 920 450 {}
N 900 200 900 450 {}
N 660 300 720 300 {}
N 720 300 720 100 {}
N 720 100 920 100 {}
N 1220 -320 1220 -180 {}
N 1220 -120 1220 220 {}
N 1220 220 1220 250 {}
N 1220 250 1220 270 {}
N 1180 300 1160 300 {}
N 1160 300 1160 250 {}
N 1160 250 1220 250 {}
N 1220 330 1220 450 {}
N 1620 -380 1620 -450 {}
N 1580 -350 1580 -260 {}
N 1580 -260 1620 -260 {}
N 1620 -320 1620 -260 {}
N 1620 -260 1620 -80 {}
N 1620 -20 1620 160 {}
N 1620 160 1620 270 {}
N 2020 -20 2020 40 {}
N 2020 40 2020 270 {}
N 2020 -80 2020 -450 {}
N 1620 160 1840 160 {}
N 1840 160 1840 130 {}
N 1840 70 1840 40 {}
N 1840 40 2020 40 {}
N 1860 100 1860 450 {}
N 1220 220 1560 220 {}
N 1560 220 1560 300 {}
N 1560 300 1580 300 {}
N 1560 220 1960 220 {}
N 1960 220 1960 300 {}
N 1960 300 1980 300 {}
N 1620 330 1620 450 {}
N 2020 330 2020 450 {}
N 1620 -260 2320 -260 {}
N 2320 -260 2780 -260 {}
N 2780 -260 3230 -260 {}
N 3230 -260 3230 -350 {}
N 2320 -80 2320 -260 {}
N 2320 -20 2320 270 {}
N 2320 330 2320 450 {}
N 2820 -380 2820 -450 {}
N 2780 -350 2780 -260 {}
N 2820 -320 2820 -180 {}
N 2820 -120 2820 0 {}
N 2820 0 2820 70 {}
N 2820 130 2820 270 {}
N 2820 330 2820 450 {}
N 2820 0 2940 0 {}
N 2940 0 2940 300 {}
N 2940 300 2860 300 {}
N 2940 300 3230 300 {}
N 3270 -380 3270 -450 {}
N 3270 -320 3270 -180 {}
N 3270 -120 3270 -60 {}
N 3270 -60 3650 -60 {}
N 3650 -60 3800 -60 {}
N 3270 70 3270 20 {}
N 3270 20 3500 20 {}
N 3500 20 3800 20 {}
N 3270 130 3270 270 {}
N 3270 330 3270 450 {}
N 3650 -60 3650 170 {}
N 3500 20 3500 170 {}
N 3650 230 3650 450 {}
N 3500 230 3500 450 {}
N -60 -450 220 -450 {}
N 220 -450 620 -450 {}
N 620 -450 920 -450 {}
N 920 -450 1220 -450 {}
N 1220 -450 1620 -450 {}
N 1620 -450 2020 -450 {}
N 2020 -450 2820 -450 {}
N 2820 -450 3270 -450 {}
N -60 450 220 450 {}
N 220 450 620 450 {}
N 620 450 900 450 {}
N 900 450 920 450 {}
N 920 450 1220 450 {}
N 1220 450 1620 450 {}
N 1620 450 1860 450 {}
N 1860 450 2020 450 {}
N 2020 450 2320 450 {}
N 2320 450 2820 450 {}
N 2820 450 3270 450 {}
N 3270 450 3500 450 {}
N 3500 450 3650 450 {}
