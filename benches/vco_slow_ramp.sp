* bhisti_driver and bhisti_vco started by a 1 ms supply ramp from zero

* supply
vsup vdd_s 0 pwl(0 0 1000u {vdd})
vdd vdd_s vdd 0
vdut vdd vdd_dut 0
vss vss 0 0

* bias stand-in, current follows 1/R of res_high_po and ramps with the supply
erref rtop 0 vdd_s 0 {0.1 / vdd}
xrref rtop rbot 0 sky130_fd_pr__res_high_po W=0.6 L=16 mult=1
vrmeas rbot 0 0
fnbias 0 nbias vrmeas 0.0935
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
fpbias pbias 0 vrmeas 0.0935
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vncas ncas nbias 0.25
vpcas pbias pcas 0.25
vcm vcm 0 0.9

* differential control through the integrator's output resistance
vdiff diff 0 0
ectlp ctlp_s vcm diff 0 0.5
ectln ctln_s vcm diff 0 -0.5
rctlp ctlp_s ctlp 20k
rctln ctln_s ctln 20k

xdrv vdd_dut vss ctlp ctln nbias ncas pbias pcas vregp vregn bhisti_driver
xvco vdd_dut vss vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco

* load, four gate inputs of sky130_fd_sc_hd on each phase
.subckt gates4 a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.377 pd=4.48 ps=4.48 nrd=0.11 nrs=0.11
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.07 nrs=0.07
cy y vss 2f
.ends
xl0 ph0 vdd vss gates4
xl1 ph1 vdd vss gates4
xl2 ph2 vdd vss gates4
xl3 ph3 vdd vss gates4
xl4 ph4 vdd vss gates4
xl5 ph5 vdd vss gates4
xl6 ph6 vdd vss gates4
xl7 ph7 vdd vss gates4

.control
set num_threads=1
save v(ph0) v(ph3) v(vdd_s)
tran 2n 1006u
let vddv = v(vdd_s)[length(v(vdd_s)) - 1]
let vhalf = vddv / 2
set vh = "$&vhalf"
meas tran r0max max v(ph0) from=1003u to=1006u
meas tran r0min min v(ph0) from=1003u to=1006u
meas tran r3max max v(ph3) from=1003u to=1006u
meas tran r3min min v(ph3) from=1003u to=1006u
let slow_ramp_start = ((r0max - r0min) gt $vh) & ((r3max - r3min) gt $vh)
echo "slow_ramp_start = $&slow_ramp_start"

* CPU time for the record
rusage everything
.endc
.end
