* bhisti_clock line: supply stepped through 1.62, 1.80 and 1.98 V

.include harness.inc
.include near_lock.inc

* a 1 us power-up, then each level settles for 4 us after its step and is measured for 3 us
vsupply supply 0 pwl(0 0 1u 1.62 7.5u 1.62 8.5u 1.80 15.5u 1.80 16.5u 1.98)
rsupply supply vdd_ip 2
rground vss_ip 0 2
venable enable_src 0 pwl(0 0 1.5u 0 1.51u 1.62)

.save v(xdut.det) v(clk_out) v(vss_ip) i(vreplica_r) i(vreplica_c)

.control
set num_threads=1
tran $&tmax 23.5u 0 $&tmax
let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
echo "threshold_v = 0.81"
echo "ramp_end_us = 1"
echo "enable_us = 1.5"
echo "low_start_us = 4.5"
echo "low_stop_us = 7.5"
echo "mid_start_us = 12.5"
echo "mid_stop_us = 15.5"
echo "high_start_us = 20.5"
echo "high_stop_us = 23.5"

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
