* bhisti_pd and bhisti_ota, charge moved from Cref into Cint within the transfer slot

.param tr=0.3n
.param rdrv=500
* The slots run at 3.57 MHz, off every corner's 2 ln2 Rref Cref (203 to 305 ns), so that the plates
* always hold a sample to move.
.param tv=280n
vperiod period 0 {tv}

vdd vdd 0 {vdd}
vss vss 0 0

* bias stand-in for bhisti_bias
ibn vdd nbias 1u
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ibp pbias vss 1u
xbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
encas ncas 0 value={v(nbias)+0.25}
epcas pcas 0 value={v(pbias)-0.25}
vvcm vcm 0 0.9
vvcmi vcmi 0 {vdd/2}

* sequencer stand-in, detector cycle of two VCO periods starting at one period
vdet sdet 0 pulse(0 {vdd} {tv-tr/2} {tr} {tr} {tv-tr} {2*tv})
vdetb sdetb 0 pulse({vdd} 0 {tv-tr/2} {tr} {tr} {tv-tr} {2*tv})
vxfer sxfer 0 pulse(0 {vdd} {2.125*tv-tr/2} {tr} {tr} {0.375*tv-tr} {2*tv})
vxferb sxferb 0 pulse({vdd} 0 {2.125*tv-tr/2} {tr} {tr} {0.375*tv-tr} {2*tv})
vrst srst 0 pulse(0 {vdd} {0.625*tv-tr/2} {tr} {tr} {0.25*tv-tr} {2*tv})
vrstb srstb 0 pulse({vdd} 0 {0.625*tv-tr/2} {tr} {tr} {0.25*tv-tr} {2*tv})
vpol spol 0 pulse(0 {vdd} {2.5*tv-tr/2} {tr} {tr} {2*tv-tr} {4*tv})
vpolb spolb 0 pulse({vdd} 0 {2.5*tv-tr/2} {tr} {tr} {2*tv-tr} {4*tv})
* CMFB clocks 1 ns late, as from their own gates; coincident edges stall the time step
vcm1 scm1 0 pulse(0 {vdd} {0.125*tv+1n-tr/2} {tr} {tr} {0.375*tv-tr} {tv})
vcm1b scm1b 0 pulse({vdd} 0 {0.125*tv+1n-tr/2} {tr} {tr} {0.375*tv-tr} {tv})
vcm2 scm2 0 pulse(0 {vdd} {0.625*tv+1n-tr/2} {tr} {tr} {0.375*tv-tr} {tv})
vcm2b scm2b 0 pulse({vdd} 0 {0.625*tv+1n-tr/2} {tr} {tr} {0.375*tv-tr} {tv})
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
xota vdd vss inp inn outp outn nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b bhisti_ota

* driver input pair as the load
xlp vdd outp dtail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xln vdd outn dtail vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
idtail dtail 0 4u
cwp outp 0 20f
cwn outn 0 20f

* DC servos set the starting point and open at 1 ns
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
save v(xpd.pp) v(xpd.pn) v(outp) v(outn) v(period)
tran 0.1n 2500n
let vd = v(xpd.pp)-v(xpd.pn)
let vo = v(outp)-v(outn)

* last two transfers, one of each polarity
let tv = v(period)[0]
let t0a = 6.12*tv
let t1a = 6.504*tv
let t0b = 8.12*tv
let t1b = 8.504*tv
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
