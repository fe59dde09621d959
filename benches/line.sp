* bhisti_clock line: supply stepped through 1.62, 1.80 and 1.98 V

.include harness.inc
.param supply_start = 1.62
.include near_lock.inc

* 1.62 V from the start (see near_lock.inc), then 0.5 us steps to 1.80 and 1.98 V; each level is
* measured for 2.5 us, 3.8 us after en rises or 3 us after its step ends
vsupply supply 0 pwl(0 1.62 6.5u 1.62 7u 1.80 12.5u 1.80 13u 1.98)
rsupply supply vdd_ip 2
rground vss_ip 0 2
venable enable_src 0 pwl(0 0 0.2u 0 0.21u 1.62)

.save v(xdut.det) v(clk_out) v(vss_ip) i(vreplica_r) i(vreplica_c)

.control
set num_threads=1
tran $&tmax 18.5u 0 $&tmax
let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
echo "threshold_v = 0.81"
echo "ramp_end_us = 0"
echo "enable_us = 0.2"
echo "low_start_us = 4"
echo "low_stop_us = 6.5"
echo "mid_start_us = 10"
echo "mid_stop_us = 12.5"
echo "high_start_us = 16"
echo "high_stop_us = 18.5"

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
