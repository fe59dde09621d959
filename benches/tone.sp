* bhisti_clock tone: 100 mVpp, 100 kHz on VDD and then on ground

.include harness.inc
.param supply_start = {vdd}
.include near_lock.inc

* the supply at its level from the start (see near_lock.inc), en at 0.2 us, a zero-tone baseline
* from 4 to 6.5 us, then one whole tone period on each rail, zero at both ends
bsupply supply 0 v = {vdd} + ((time > 6.5u) && (time < 16.5u) ? 0.05*sin(6.283185307e5*(time - 6.5u)) : 0)
rsupply supply vdd_ip 2
bground ground 0 v = ((time > 16.5u) && (time < 26.5u) ? 0.05*sin(6.283185307e5*(time - 16.5u)) : 0)
rground vss_ip ground 2
venable enable_src 0 pwl(0 0 0.2u 0 0.21u {vdd})

.save v(xdut.det) v(clk_out) v(vss_ip) v(supply) i(vreplica_r) i(vreplica_c)

.control
set num_threads=1
tran $&tmax 26.5u 0 $&tmax
let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
meas tran supply_volts find v(supply) at=2u
let threshold_v = supply_volts/2
echo "threshold_v = $&threshold_v"
echo "ramp_end_us = 0"
echo "enable_us = 0.2"
echo "base_start_us = 4"
echo "base_stop_us = 6.5"
echo "vdd_start_us = 6.5"
echo "vdd_stop_us = 16.5"
echo "gnd_start_us = 16.5"
echo "gnd_stop_us = 26.5"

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
