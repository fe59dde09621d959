* bhisti_driver and bhisti_vco, frequency against control, start-up, supply current, duty and edge delays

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

* period reference at the same R and C corner
.include replica.inc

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
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vdd_s) i(vdut) v(vregp) v(vregn)
save v(xvco.rp0) v(xvco.rn0) i(vreplica_r) i(vreplica_c)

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
meas tran replica_current find i(vreplica_r) at=10n
meas tran replica_charge find i(vreplica_c) at=500n
let tref_ns = 2 * 0.693147181 * (-1e-3 / replica_current) * (-2e6 * replica_charge)
echo "tref_ns = $&tref_ns"
set tref = "$&tref_ns"

* every later run starts from the latched pattern at full supply
alter @vsup[pulse] = [ $vsupply $vsupply 0 1n 1n 1 2 ]
alter @vlatch[pulse] = [ 1 0 5n 1n 1n 1 2 ]

* duty of ph0 and ph4 is checked at five control settings; a failed
* measure leaves its vector at the value set before it, which reads as a
* duty of 0% or a delay far out of range
set worst0 = 50
set worst4 = 50
let edge_low = 0.1 * vddv
let edge_high = 0.9 * vddv
set lo10 = "$&edge_low"
set hi90 = "$&edge_high"

* second supply for the delay slope, 0.1 V higher or, above 1.9 V, lower;
* the bias stand-in is held so that only the supply moves
let vddv2 = vddv + 0.1 - 0.2 * (vddv gt 1.9)
let vhalf2 = vddv2 / 2
let rgain = 0.1 / vddv
let rgain2 = 0.1 / vddv2
set vsupply2 = "$&vddv2"
set vh2 = "$&vhalf2"
set rgain = "$&rgain"
set rgain2 = "$&rgain2"

* control at mid range, latched start and supply current; runs that
* measure duty keep the step at 0.5 ns because a 2 ns step moves an edge
* by up to 1 ns, which is 1% of duty at full control
alter vdiff dc = 0
tran 0.5n 6u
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
set fmidv = "$&fmid_mhz"
echo "supply_uA = $&supply_ua"
echo "vregp_mid_v = $&vpmid"
echo "vregn_mid_v = $&vnmid"
set td = 2u
let p0_midr1 = 0
let p0_midf1 = 0
let p0_midr2 = -1
meas tran p0_midr1 when v(ph0)=$vh rise=1 td=$td
set tedge = "$&p0_midr1"
meas tran p0_midf1 when v(ph0)=$vh fall=1 td=$tedge
meas tran p0_midr2 when v(ph0)=$vh rise=2 td=$td
let duty_ph0_mid_pct = 100 * (p0_midf1 - p0_midr1) / (p0_midr2 - p0_midr1)
echo "duty_ph0_mid_pct = $&duty_ph0_mid_pct"
let worst = (abs(duty_ph0_mid_pct - 50) gt abs($worst0 - 50)) ? duty_ph0_mid_pct : $worst0
set worst0 = "$&worst"
let p4_midr1 = 0
let p4_midf1 = 0
let p4_midr2 = -1
meas tran p4_midr1 when v(ph4)=$vh rise=1 td=$td
set tedge = "$&p4_midr1"
meas tran p4_midf1 when v(ph4)=$vh fall=1 td=$tedge
meas tran p4_midr2 when v(ph4)=$vh rise=2 td=$td
let duty_ph4_mid_pct = 100 * (p4_midf1 - p4_midr1) / (p4_midr2 - p4_midr1)
echo "duty_ph4_mid_pct = $&duty_ph4_mid_pct"
let worst = (abs(duty_ph4_mid_pct - 50) gt abs($worst4 - 50)) ? duty_ph4_mid_pct : $worst4
set worst4 = "$&worst"

* phase order, each ph rising 45 degrees after the one before
let step_min = 360
let step_max = 0
let prev = tmid1
foreach k 1 2 3 4 5 6 7
  let tk = 0
  meas tran tk when v(ph$k)=$vh rise=1 td=$t1
  let step = 360 * (tk - prev) / ((tmid2 - tmid1) / 8)
  let step_min = (step lt step_min) ? step : step_min
  let step_max = (step gt step_max) ? step : step_max
  let prev = tk
end
echo "phase_step_min_deg = $&step_min"
echo "phase_step_max_deg = $&step_max"

* ph0 edges against the ring's differential crossing at the bench supply,
* in a short run with a fine step because the edges last a few hundred ps
tran 0.1n 2.7u
let ring0 = v(xvco.rp0) - v(xvco.rn0)
let xr = 1
let er = -1
let xf = 1
let ef = -1
let tr = 1
let tf = 1
meas tran xr when ring0=0 rise=1 td=2u
set tx = "$&xr"
meas tran er when v(ph0)=$vh rise=1 td=$tx
meas tran tr trig v(ph0) val=$lo10 rise=1 td=$tx targ v(ph0) val=$hi90 rise=1 td=$tx
meas tran xf when ring0=0 fall=1 td=$tx
set tx = "$&xf"
meas tran ef when v(ph0)=$vh fall=1 td=$tx
meas tran tf trig v(ph0) val=$hi90 fall=1 td=$tx targ v(ph0) val=$lo10 fall=1 td=$tx
let rise_ns = (er - xr) * 1e9
let fall_ns = (ef - xf) * 1e9
let edge_max_ns = ((tr gt tf) ? tr : tf) * 1e9
let rise_delay_ns = rise_ns
let fall_delay_ns = fall_ns
let edge_ns = edge_max_ns
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "edge_ns = $&edge_ns"
set rise1 = "$&rise_ns"
set fall1 = "$&fall_ns"

* the same at the second supply
alter @vsup[pulse] = [ $vsupply2 $vsupply2 0 1n 1n 1 2 ]
alter @erref[gain] = $rgain2
set vh1 = $vh
set vh = $vh2
tran 0.1n 2.7u
let ring0 = v(xvco.rp0) - v(xvco.rn0)
let xr2 = 1
let er2 = -1
let xf2 = 1
let ef2 = -1
meas tran xr2 when ring0=0 rise=1 td=2u
set tx = "$&xr2"
meas tran er2 when v(ph0)=$vh rise=1 td=$tx
meas tran xf2 when ring0=0 fall=1 td=$tx
set tx = "$&xf2"
meas tran ef2 when v(ph0)=$vh fall=1 td=$tx
let rise_ns = (er2 - xr2) * 1e9
let fall_ns = (ef2 - xf2) * 1e9
let rise_delay_ns_per_v = (rise_ns - $rise1) / ($vsupply2 - $vsupply)
let fall_delay_ns_per_v = (fall_ns - $fall1) / ($vsupply2 - $vsupply)
echo "rise_delay_ns_per_v = $&rise_delay_ns_per_v"
echo "fall_delay_ns_per_v = $&fall_delay_ns_per_v"
alter @vsup[pulse] = [ $vsupply $vsupply 0 1n 1n 1 2 ]
alter @erref[gain] = $rgain
set vh = $vh1

* floor and full control
alter vdiff dc = -0.75
tran 0.5n 7u
meas tran tlo1 when v(ph0)=$vh rise=1 td=3u
meas tran tlo2 when v(ph0)=$vh rise=3 td=3u
let fmin_mhz = 2 / (tlo2 - tlo1) / 1e6
echo "fmin_mhz = $&fmin_mhz"
set fminv = "$&fmin_mhz"

* ph0 rising edges after 3 us against the ring's own rising crossings,
* which catches a restorer that chatters on the slow floor swing
let ring0 = v(xvco.rp0) - v(xvco.rn0)
let npts = length(time)
let late = time[1,npts - 1] gt 3u
let ph0_high = v(ph0) gt $vh
let ring_high = ring0 gt 0
let ph0_up = late * ph0_high[1,npts - 1] * (1 - ph0_high[0,npts - 2])
let ring_up = late * ring_high[1,npts - 1] * (1 - ring_high[0,npts - 2])
let floor_extra_edges = (mean(ph0_up) - mean(ring_up)) * (npts - 1)
echo "floor_extra_edges = $&floor_extra_edges"
set td = 3u
let p0_floorr1 = 0
let p0_floorf1 = 0
let p0_floorr2 = -1
meas tran p0_floorr1 when v(ph0)=$vh rise=1 td=$td
set tedge = "$&p0_floorr1"
meas tran p0_floorf1 when v(ph0)=$vh fall=1 td=$tedge
meas tran p0_floorr2 when v(ph0)=$vh rise=2 td=$td
let duty_ph0_floor_pct = 100 * (p0_floorf1 - p0_floorr1) / (p0_floorr2 - p0_floorr1)
echo "duty_ph0_floor_pct = $&duty_ph0_floor_pct"
let worst = (abs(duty_ph0_floor_pct - 50) gt abs($worst0 - 50)) ? duty_ph0_floor_pct : $worst0
set worst0 = "$&worst"
let p4_floorr1 = 0
let p4_floorf1 = 0
let p4_floorr2 = -1
meas tran p4_floorr1 when v(ph4)=$vh rise=1 td=$td
set tedge = "$&p4_floorr1"
meas tran p4_floorf1 when v(ph4)=$vh fall=1 td=$tedge
meas tran p4_floorr2 when v(ph4)=$vh rise=2 td=$td
let duty_ph4_floor_pct = 100 * (p4_floorf1 - p4_floorr1) / (p4_floorr2 - p4_floorr1)
echo "duty_ph4_floor_pct = $&duty_ph4_floor_pct"
let worst = (abs(duty_ph4_floor_pct - 50) gt abs($worst4 - 50)) ? duty_ph4_floor_pct : $worst4
set worst4 = "$&worst"

alter vdiff dc = 0.75
tran 0.5n 4u
meas tran thi1 when v(ph0)=$vh rise=1 td=2u
meas tran thi2 when v(ph0)=$vh rise=9 td=2u
let fmax_mhz = 8 / (thi2 - thi1) / 1e6
echo "fmax_mhz = $&fmax_mhz"
set fmaxv = "$&fmax_mhz"
set td = 2u
let p0_fullr1 = 0
let p0_fullf1 = 0
let p0_fullr2 = -1
meas tran p0_fullr1 when v(ph0)=$vh rise=1 td=$td
set tedge = "$&p0_fullr1"
meas tran p0_fullf1 when v(ph0)=$vh fall=1 td=$tedge
meas tran p0_fullr2 when v(ph0)=$vh rise=2 td=$td
let duty_ph0_full_pct = 100 * (p0_fullf1 - p0_fullr1) / (p0_fullr2 - p0_fullr1)
echo "duty_ph0_full_pct = $&duty_ph0_full_pct"
let worst = (abs(duty_ph0_full_pct - 50) gt abs($worst0 - 50)) ? duty_ph0_full_pct : $worst0
set worst0 = "$&worst"
let p4_fullr1 = 0
let p4_fullf1 = 0
let p4_fullr2 = -1
meas tran p4_fullr1 when v(ph4)=$vh rise=1 td=$td
set tedge = "$&p4_fullr1"
meas tran p4_fullf1 when v(ph4)=$vh fall=1 td=$tedge
meas tran p4_fullr2 when v(ph4)=$vh rise=2 td=$td
let duty_ph4_full_pct = 100 * (p4_fullf1 - p4_fullr1) / (p4_fullr2 - p4_fullr1)
echo "duty_ph4_full_pct = $&duty_ph4_full_pct"
let worst = (abs(duty_ph4_full_pct - 50) gt abs($worst4 - 50)) ? duty_ph4_full_pct : $worst4
set worst4 = "$&worst"

* slope near the middle
alter vdiff dc = -0.1
tran 0.5n 4u
meas tran tm1 when v(ph0)=$vh rise=1 td=1.5u
meas tran tm2 when v(ph0)=$vh rise=6 td=1.5u
let fminus = 5 / (tm2 - tm1)
set fminus = "$&fminus"
set td = 1.5u
let p0_minusr1 = 0
let p0_minusf1 = 0
let p0_minusr2 = -1
meas tran p0_minusr1 when v(ph0)=$vh rise=1 td=$td
set tedge = "$&p0_minusr1"
meas tran p0_minusf1 when v(ph0)=$vh fall=1 td=$tedge
meas tran p0_minusr2 when v(ph0)=$vh rise=2 td=$td
let duty_ph0_minus_pct = 100 * (p0_minusf1 - p0_minusr1) / (p0_minusr2 - p0_minusr1)
echo "duty_ph0_minus_pct = $&duty_ph0_minus_pct"
let worst = (abs(duty_ph0_minus_pct - 50) gt abs($worst0 - 50)) ? duty_ph0_minus_pct : $worst0
set worst0 = "$&worst"
let p4_minusr1 = 0
let p4_minusf1 = 0
let p4_minusr2 = -1
meas tran p4_minusr1 when v(ph4)=$vh rise=1 td=$td
set tedge = "$&p4_minusr1"
meas tran p4_minusf1 when v(ph4)=$vh fall=1 td=$tedge
meas tran p4_minusr2 when v(ph4)=$vh rise=2 td=$td
let duty_ph4_minus_pct = 100 * (p4_minusf1 - p4_minusr1) / (p4_minusr2 - p4_minusr1)
echo "duty_ph4_minus_pct = $&duty_ph4_minus_pct"
let worst = (abs(duty_ph4_minus_pct - 50) gt abs($worst4 - 50)) ? duty_ph4_minus_pct : $worst4
set worst4 = "$&worst"
alter vdiff dc = 0.1
tran 0.5n 4u
meas tran tp1 when v(ph0)=$vh rise=1 td=1.5u
meas tran tp2 when v(ph0)=$vh rise=6 td=1.5u
let kvco_mhz_per_v = (5 / (tp2 - tp1) - $fminus) / 0.2 / 1e6
let fplus = 5 / (tp2 - tp1)
set fplus = "$&fplus"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
let p0_plusr1 = 0
let p0_plusf1 = 0
let p0_plusr2 = -1
meas tran p0_plusr1 when v(ph0)=$vh rise=1 td=$td
set tedge = "$&p0_plusr1"
meas tran p0_plusf1 when v(ph0)=$vh fall=1 td=$tedge
meas tran p0_plusr2 when v(ph0)=$vh rise=2 td=$td
let duty_ph0_plus_pct = 100 * (p0_plusf1 - p0_plusr1) / (p0_plusr2 - p0_plusr1)
echo "duty_ph0_plus_pct = $&duty_ph0_plus_pct"
let worst = (abs(duty_ph0_plus_pct - 50) gt abs($worst0 - 50)) ? duty_ph0_plus_pct : $worst0
set worst0 = "$&worst"
let p4_plusr1 = 0
let p4_plusf1 = 0
let p4_plusr2 = -1
meas tran p4_plusr1 when v(ph4)=$vh rise=1 td=$td
set tedge = "$&p4_plusr1"
meas tran p4_plusf1 when v(ph4)=$vh fall=1 td=$tedge
meas tran p4_plusr2 when v(ph4)=$vh rise=2 td=$td
let duty_ph4_plus_pct = 100 * (p4_plusf1 - p4_plusr1) / (p4_plusr2 - p4_plusr1)
echo "duty_ph4_plus_pct = $&duty_ph4_plus_pct"
let worst = (abs(duty_ph4_plus_pct - 50) gt abs($worst4 - 50)) ? duty_ph4_plus_pct : $worst4
set worst4 = "$&worst"

* two more points for the lock estimate
alter vdiff dc = -0.4
tran 0.5n 5u
meas tran tq1 when v(ph0)=$vh rise=1 td=1.5u
meas tran tq2 when v(ph0)=$vh rise=4 td=1.5u
let fq = 3 / (tq2 - tq1)
set flow = "$&fq"
alter vdiff dc = 0.4
tran 0.5n 4u
meas tran tq1 when v(ph0)=$vh rise=1 td=1.5u
meas tran tq2 when v(ph0)=$vh rise=4 td=1.5u
let fq = 3 / (tq2 - tq1)
set fhigh = "$&fq"

* control at which the ring runs at 1/tref, linear between the measured
* points; the stand-in bias follows 1/R, so this reads the driver and the
* ring alone and leaves out the bias cell's own corner drift
compose cpts values (-0.75) (-0.4) (-0.1) 0 0.1 0.4 0.75
compose fpts values 0 $flow $fminus 0 $fplus $fhigh 0
let fpts[0] = $fminv * 1e6
let fpts[3] = $fmidv * 1e6
let fpts[6] = $fmaxv * 1e6
let ftarget = 1e9 / $tref
let lock_control_v = 1
if ftarget lt fpts[0]
  let lock_control_v = -1
end
foreach k 0 1 2 3 4 5
  let lo = fpts[$k]
  let hi = fpts[$k + 1]
  if (ftarget ge lo) & (ftarget lt hi)
    let lock_control_v = cpts[$k] + (cpts[$k + 1] - cpts[$k]) * (ftarget - lo) / (hi - lo)
  end
end
let kvco_lock_per_v = 0
foreach k 0 1 2 3 4 5
  if (lock_control_v ge cpts[$k]) & (lock_control_v lt cpts[$k + 1])
    let kvco_lock_per_v = (fpts[$k + 1] - fpts[$k]) / (cpts[$k + 1] - cpts[$k]) / ftarget
  end
end
echo "lock_control_v = $&lock_control_v"
echo "kvco_lock_per_v = $&kvco_lock_per_v"

* worst duty over the control range, the one farthest from 50%
let duty_ph0_pct = $worst0
let duty_ph4_pct = $worst4
let duty_pct = (abs(duty_ph4_pct - 50) gt abs(duty_ph0_pct - 50)) ? duty_ph4_pct : duty_ph0_pct
echo "duty_ph0_pct = $&duty_ph0_pct"
echo "duty_ph4_pct = $&duty_ph4_pct"
echo "duty_pct = $&duty_pct"

* CPU time for the record
rusage everything
.endc
.end
