* bhisti_clock lock: start-up from a 10 us supply ramp

.include harness.inc

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd_ip 2
rground vss_ip 0 2
venable enable_src 0 pwl(0 0 10u {vdd})

.save v(xdut.det) v(clk_out) v(vss_ip) v(supply) v(xdut.inp) v(xdut.inn) v(xdut.vcmi) v(xdut.ctlp) v(xdut.ctln)
+ i(vreplica_r) i(vreplica_c)

* Once locked, 0.1 pC moves from one integrator input to the other. The ring steps by 1 to 5%
* and the detector cycles that follow decay by 1 - loop gain each.
ikick xdut.inn xdut.inp pulse(0 1u 22u 1n 1n 100n 1)

.control
set num_threads=1
tran $&tmax 26u 0 $&tmax
let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
meas tran supply_volts find v(supply) at=21u
let threshold_v = supply_volts/2
meas tran input_p avg v(xdut.inp) from=16.5u to=22u
meas tran input_n avg v(xdut.inn) from=16.5u to=22u
meas tran input_ref avg v(xdut.vcmi) from=16.5u to=22u
let input_cm_error_mv = 1000*((input_p + input_n)/2 - input_ref)
echo "input_cm_error_mv = $&input_cm_error_mv"
let control = v(xdut.ctlp) - v(xdut.ctln)
meas tran control_avg avg control from=16.5u to=22u
let control_v = control_avg
echo "control_v = $&control_v"
echo "threshold_v = $&threshold_v"
echo "ramp_end_us = 10"
echo "stop_us = 22"
echo "final_window_us = 5.5"
echo "kick_stop_us = 22.1"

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
