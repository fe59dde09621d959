* bhisti_ota integrator in charge transfer, differential step response

.include transfer_state.inc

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
