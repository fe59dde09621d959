* bhisti_pd and bhisti_ota, charge moved from Cref into Cint within the transfer slot

.param tr=0.3n
.param rdrv=500
* The slots are those of a ring locked to this corner's 2 ln2 Rref Cref (tref, set in the control
* block from the replicas). The detect window alone is stretched by a share of tref (stretch) so
* that the plates hold a sample to move.
.param tref=250n
.param stretch=0.15
.param tdet={(1+stretch)*tref}
.param tcycle={tdet+tref}
vperiod period 0 {tref}
vwindow window 0 {tdet}

vdd vdd 0 {vdd}
vss vss 0 0

.include replica.inc

* bias stand-in for bhisti_bias
ibn vdd nbias 1u
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ibp pbias vss 1u
xbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
encas ncas 0 value={v(nbias)+0.25}
epcas pcas 0 value={v(pbias)-0.25}
vvcm vcm 0 0.9
vvcmi vcmi 0 {vdd/2}

* Sequencer stand-in. A detector cycle is the stretched detect period k and the period k+1 of
* tref, which holds transfer (45 to 180 deg) and reset (225 to 315 deg); pol toggles at 180 deg.
vdet sdet 0 pulse(0 {vdd} {tref-tr/2} {tr} {tr} {tdet-tr} {tcycle})
vxfer sxfer 0 pulse(0 {vdd} {tref+tdet+0.125*tref-tr/2} {tr} {tr} {0.375*tref-tr} {tcycle})
vrst srst 0 pulse(0 {vdd} {0.625*tref-tr/2} {tr} {tr} {0.25*tref-tr} {tcycle})
vpol spol 0 pulse(0 {vdd} {tref+tdet+0.5*tref-tr/2} {tr} {tr} {tcycle-tr} {2*tcycle})
* CMFB clocks in every ring period, 1 ns late as from their own gates; coincident edges stall the
* time step. Each is the sum of one pulse in the detect period and one in the next.
vcm1k scm1k 0 pulse(0 {vdd} {tref+0.125*tdet+1n-tr/2} {tr} {tr} {0.375*tdet-tr} {tcycle})
vcm1 scm1 scm1k pulse(0 {vdd} {0.125*tref+1n-tr/2} {tr} {tr} {0.375*tref-tr} {tcycle})
vcm2k scm2k 0 pulse(0 {vdd} {tref+0.625*tdet+1n-tr/2} {tr} {tr} {0.375*tdet-tr} {tcycle})
vcm2 scm2 scm2k pulse(0 {vdd} {0.625*tref+1n-tr/2} {tr} {tr} {0.375*tref-tr} {tcycle})
edetb sdetb 0 value={vdd-v(sdet)}
exferb sxferb 0 value={vdd-v(sxfer)}
erstb srstb 0 value={vdd-v(srst)}
epolb spolb 0 value={vdd-v(spol)}
ecm1b scm1b 0 value={vdd-v(scm1)}
ecm2b scm2b 0 value={vdd-v(scm2)}
rdet sdet det {rdrv}
rdetb sdetb det_b {rdrv}
rxfer sxfer xfer {rdrv}
rxferb sxferb xfer_b {rdrv}
rrst srst rst {rdrv}
rrstb srstb rst_b {rdrv}
rpol spol pol {rdrv}
rpolb spolb pol_b {rdrv}
rcm1 scm1 cm1 {rdrv}
rcm1b scm1b cm1_b {rdrv}
rcm2 scm2 cm2 {rdrv}
rcm2b scm2b cm2_b {rdrv}

xpd vdd vss det det_b rst rst_b xfer xfer_b pol pol_b inp inn bhisti_pd
cwire_inp inp vss 10f
cwire_inn inn vss 10f
xota vdd vss inp inn outp outn nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b bhisti_ota

* the ring driver as the load, and the ring as the driver's load
xdrv vdd vss outp outn nbias ncas pbias pcas vregp vregn bhisti_driver
xvco vdd vss vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco
cwp outp 0 20f
cwn outn 0 20f

* DC servos set the starting point and open at 1 ns. The input common mode then runs free for
* 14 detector cycles, two to three times the refresh's time constant, so the measured transfers
* start from the settled common mode and not from vcmi.
efbp fbp 0 value={v(vcmi)+0.5*(v(outn)-v(outp))}
efbn fbn 0 value={v(vcmi)+0.5*(v(outp)-v(outn))}
ecm fcm 0 value={v(nbias)+10*(0.5*(v(outp)+v(outn))-v(vcm))}
vsrv srv 0 pwl(0 1 1n 1 1.1n 0)
sfbp fbp inp srv 0 servo
sfbn fbn inn srv 0 servo
scm fcm xota.vctl srv 0 servo
.model servo sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

.control
set num_threads=1

* reference period of this corner
op
let rref_kohm = -1e-3/i(vreplica_r)
set rref_kohm = "$&rref_kohm"
alter @vreplica_c[acmag] = 1
ac lin 1 1meg 1meg
let cref_pf = 2e12*abs(imag(i(vreplica_c)))/(2*pi*1e6)
let tref_ns = 2*0.693147181*$rref_kohm*cref_pf
echo "tref_ns = $&tref_ns"
let tref_s = tref_ns*1e-9
* 14.5 detector cycles of (2 + stretch) tref
let tstop = 14.5*2.15*tref_s
set tref_s = "$&tref_s"
set tstop = "$&tstop"
alterparam tref = $tref_s
reset

save v(xpd.pp) v(xpd.pn) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(period) v(window)
tran 0.3n $tstop
let vd = v(xpd.pp)-v(xpd.pn)
let vo = v(outp)-v(outn)
let cm = 0.5*(v(inp)+v(inn))-v(vcmi)

* last two transfers, one of each polarity
let tv = v(period)[0]
let tw = v(window)[0]
let tc = tv+tw
let t0a = 13*tc+0.12*tv
let t1a = 13*tc+0.504*tv
let t0b = 14*tc+0.12*tv
let t1b = 14*tc+0.504*tv
meas tran vd0a find vd at=$&t0a
meas tran vd1a find vd at=$&t1a
meas tran vd0b find vd at=$&t0b
meas tran vd1b find vd at=$&t1b
meas tran vo0b find vo at=$&t0b
meas tran vo1b find vo at=$&t1b
let moved_a = 100*(1-vd1a/vd0a)
let moved_b = 100*(1-vd1b/vd0b)
let moved = min(moved_a, moved_b)
let vd_start_mv = 1000*vd0b
let out_step_mv = 1000*(vo1b-vo0b)
echo "vd_start_mv = $&vd_start_mv"
echo "out_step_mv = $&out_step_mv"

* input common mode against vcmi over the last two cycles, and its drift from the two before
let tm0 = 10*tc
let tm1 = 12*tc
let tm2 = 14*tc
meas tran cm_early avg cm from=$&tm0 to=$&tm1
meas tran cm_late avg cm from=$&tm1 to=$&tm2
let input_cm_mv = 1000*cm_late
let input_cm_drift_mv = 1000*(cm_late-cm_early)
echo "input_cm_mv = $&input_cm_mv"
echo "input_cm_drift_mv = $&input_cm_drift_mv"

* a sample too small for a ratio leaves the figure out, so the row fails
if abs(vd_start_mv) > 5
  echo "moved_pct = $&moved"
  echo "moved_pol0_pct = $&moved_a"
  echo "moved_pol1_pct = $&moved_b"
else
  echo "transfer start below 5 mV, moved_pct not measured"
end

* CPU time for the record
rusage everything
.endc
.end
