* bhisti_driver and bhisti_vco, frequency against control, start-up and supply current

* supply, ramp altered per run
vsup vdd_s 0 pulse(0 {vdd} 0 10u 1u 1 2)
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

* latched pattern, every p node equal to its n node, forced until 5 ns
.model swbench sw vt=0.5 vh=0.1 ron=100 roff=1e12
vlatch latch 0 pulse(0 0 5n 1n 1n 1 2)
vhi hi vss 1.0
vlo lo vss 0.2
sp0 xvco.rp0 hi latch 0 swbench
sn0 xvco.rn0 hi latch 0 swbench
sp1 xvco.rp1 lo latch 0 swbench
sn1 xvco.rn1 lo latch 0 swbench
sp2 xvco.rp2 hi latch 0 swbench
sn2 xvco.rn2 hi latch 0 swbench
sp3 xvco.rp3 lo latch 0 swbench
sn3 xvco.rn3 lo latch 0 swbench

.control
set num_threads=1
save v(ph0) v(ph3) v(vdd_s) i(vdut) v(vregp) v(vregn)

* 10 us ramp from zero, latch switches open
tran 2n 16u
let vddv = v(vdd_s)[length(v(vdd_s)) - 1]
let vhalf = vddv / 2
set vh = "$&vhalf"
set vsupply = "$&vddv"
meas tran r0max max v(ph0) from=13u to=16u
meas tran r0min min v(ph0) from=13u to=16u
meas tran r3max max v(ph3) from=13u to=16u
meas tran r3min min v(ph3) from=13u to=16u
let ramp_start = ((r0max - r0min) gt $vh) & ((r3max - r3min) gt $vh)
echo "ramp_start = $&ramp_start"

* every later run starts from the latched pattern at full supply
alter @vsup[pulse] = [ $vsupply $vsupply 0 1n 1n 1 2 ]
alter @vlatch[pulse] = [ 1 0 5n 1n 1n 1 2 ]

* control at mid range, latched start and supply current
alter vdiff dc = 0
tran 2n 6u
meas tran l0max max v(ph0) from=3u to=6u
meas tran l0min min v(ph0) from=3u to=6u
meas tran l3max max v(ph3) from=3u to=6u
meas tran l3min min v(ph3) from=3u to=6u
let latched_start = ((l0max - l0min) gt $vh) & ((l3max - l3min) gt $vh)
echo "latched_start = $&latched_start"
meas tran tmid1 when v(ph0)=$vh rise=1 td=2u
meas tran tmid2 when v(ph0)=$vh rise=9 td=2u
let fmid_mhz = 8 / (tmid2 - tmid1) / 1e6
set t1 = "$&tmid1"
set t2 = "$&tmid2"
meas tran imid avg i(vdut) from=$t1 to=$t2
let supply_ua = imid * 1e6
meas tran vpmid avg v(vregp) from=$t1 to=$t2
meas tran vnmid avg v(vregn) from=$t1 to=$t2
echo "fmid_mhz = $&fmid_mhz"
echo "supply_uA = $&supply_ua"
echo "vregp_mid_v = $&vpmid"
echo "vregn_mid_v = $&vnmid"

* floor and full control
alter vdiff dc = -0.75
tran 2n 7u
meas tran tlo1 when v(ph0)=$vh rise=1 td=3u
meas tran tlo2 when v(ph0)=$vh rise=3 td=3u
let fmin_mhz = 2 / (tlo2 - tlo1) / 1e6
echo "fmin_mhz = $&fmin_mhz"

alter vdiff dc = 0.75
tran 2n 4u
meas tran thi1 when v(ph0)=$vh rise=1 td=2u
meas tran thi2 when v(ph0)=$vh rise=9 td=2u
let fmax_mhz = 8 / (thi2 - thi1) / 1e6
echo "fmax_mhz = $&fmax_mhz"

* slope near the middle
alter vdiff dc = -0.1
tran 2n 4u
meas tran tm1 when v(ph0)=$vh rise=1 td=1.5u
meas tran tm2 when v(ph0)=$vh rise=6 td=1.5u
let fminus = 5 / (tm2 - tm1)
set fminus = "$&fminus"
alter vdiff dc = 0.1
tran 2n 4u
meas tran tp1 when v(ph0)=$vh rise=1 td=1.5u
meas tran tp2 when v(ph0)=$vh rise=6 td=1.5u
let kvco_mhz_per_v = (5 / (tp2 - tp1) - $fminus) / 0.2 / 1e6
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"

* CPU time for the record
rusage everything
.endc
.end
