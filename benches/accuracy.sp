* bhisti_clock accuracy: locked period against 2 ln2 Rref Cref, and supply power

.include harness.inc
.param supply_start = {vdd}
.include near_lock.inc

* the supply at its level from the start (see near_lock.inc), en at 0.2 us, then the loop settles
* from near its lock point for 6.3 us before a 2 us window; a mismatch sample whose lock lies away
* from the nominal one needs most of that
vsupply supply 0 {vdd}
rsupply supply vdd_ip 2
rground vss_ip 0 2
venable enable_src 0 pwl(0 0 0.2u 0 0.21u {vdd})

.save v(xdut.det) v(clk_out) v(vss_ip) v(supply) v(xdut.ctlp) v(xdut.ctln) v(xdut.inp) v(xdut.inn) v(xdut.vcmi)
+ i(vsupply) i(vreplica_r) i(vreplica_c)

.control
set num_threads=1
tran $&tmax 8.5u 0 $&tmax
let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
meas tran supply_volts find v(supply) at=2u
meas tran supply_current avg i(vsupply) from=6.5u to=8.5u
let threshold_v = supply_volts/2
let power_uw = -supply_current*supply_volts*1e6
echo "threshold_v = $&threshold_v"
echo "power_uw = $&power_uw"
let control = v(xdut.ctlp) - v(xdut.ctln)
meas tran control_avg avg control from=6.5u to=8.5u
let control_v = control_avg
echo "control_v = $&control_v"
* input common mode against vcmi once the loop and the input common-mode loop have settled
meas tran input_p avg v(xdut.inp) from=6.5u to=8.5u
meas tran input_n avg v(xdut.inn) from=6.5u to=8.5u
meas tran input_ref avg v(xdut.vcmi) from=6.5u to=8.5u
let input_cm_error_mv = 1000*((input_p + input_n)/2 - input_ref)
echo "input_cm_error_mv = $&input_cm_error_mv"
echo "ramp_end_us = 0"
echo "enable_us = 0.2"
echo "window_start_us = 6.5"
echo "window_stop_us = 8.5"

* period reference
meas tran replica_current find i(vreplica_r) at=10n
meas tran replica_charge find i(vreplica_c) at=500n
let rref_kohm = -1e-3/replica_current
let cref_pf = -2e6*replica_charge
let tref_ns = 2*0.693147181*rref_kohm*cref_pf
echo "rref_kohm = $&rref_kohm"
echo "cref_pf = $&cref_pf"
echo "tref_ns = $&tref_ns"

* CPU time for the record
rusage everything
.endc

.end
