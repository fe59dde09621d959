* bhisti_ota integrator in charge transfer, differential step response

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

* detector held in transfer, polarity 0
vhi hi 0 {vdd}
rdet det 0 1k
rdetb det_b hi 1k
rrst rst 0 1k
rrstb rst_b hi 1k
rxfer xfer hi 1k
rxferb xfer_b 0 1k
rpol pol 0 1k
rpolb pol_b hi 1k
xpd vdd vss det det_b rst rst_b xfer xfer_b pol pol_b inp inn bhisti_pd

* CMFB held as in transfer
rcm1 cm1 hi 1k
rcm1b cm1_b 0 1k
rcm2 cm2 0 1k
rcm2b cm2_b hi 1k

xota vdd vss inp inn outp outn nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b bhisti_ota

* the ring driver as the load, and the ring as the driver's load
xdrv vdd vss outp outn nbias ncas pbias pcas vregp vregn bhisti_driver
xvco vdd vss vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco
cwp outp 0 20f
cwn outn 0 20f

* DC servos set the starting point and open at 1 ns; the integrator then holds its own charge
efbp fbp 0 value={v(vcmi)+0.5*(v(outn)-v(outp))}
efbn fbn 0 value={v(vcmi)+0.5*(v(outp)-v(outn))}
ecm fcm 0 value={v(nbias)+10*(0.5*(v(outp)+v(outn))-v(vcm))}
vsrv srv 0 pwl(0 1 1n 1 1.1n 0)
sfbp fbp inp srv 0 servo
sfbn fbn inn srv 0 servo
scm fcm xota.vctl srv 0 servo
.model servo sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* 40 fC from one virtual ground to the other in 3 ns, zero until altered
istep inn inp pulse(0 0 50n 1n 1n 1n 1)

.control
set num_threads=1
save v(outp) v(outn)

* A run without the step is subtracted, so that what the ring and the opened servos do
* on their own drops out of the response.
tran 0.1n 400n
linearize v(outp) v(outn)
let vo_rest = v(outp)-v(outn)
set rest = $curplot
alter @istep[pulse] = [ 0 20u 50n 1n 1n 1n 1 ]
tran 0.1n 400n
linearize v(outp) v(outn)
let vo = v(outp)-v(outn)-{$rest}.vo_rest

* figures
meas tran vo_final avg vo from=300n to=400n
meas tran vo_peak max vo from=50n to=400n
let step_mv = 1000*vo_final
let overshoot_pct = 100*(vo_peak-vo_final)/vo_final
let vo_error = abs(vo/vo_final-1)
meas tran settled when vo_error=0.01 fall=last
let settle_ns = 1e9*(settled-50n)
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"

* CPU time for the record
rusage everything
.endc
.end
