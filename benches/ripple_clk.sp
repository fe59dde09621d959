* bhisti_clock under a CPU load that follows its own clock, at clk_out

.include harness.inc

* a 1 us power-up leaves the integrator at mid-range with its common mode settled
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd_ip 2
rground vss_ip 0 2
venable enable_src 0 pwl(0 0 1.5u 0 1.51u {vdd})

* CPU load: 25 mA while its control is high, smoothed over about 20 ns, switched on at 5 us;
* through the 2 ohm supply and ground paths it puts 100 mVpp across the IP
rcpu_filter cpu_drive cpu_phase 20k
ccpu_filter cpu_phase 0 1p
bcpu_drive cpu_drive 0 v = (time > 5u) && (v(clk_out, vss_ip) > 0.9) ? 1 : 0
bcpu vdd_ip vss_ip i = 25m*v(cpu_phase)

.save v(xdut.det) v(clk_out) v(vss_ip) v(vdd_ip) v(supply) i(vsupply) i(vreplica_r) i(vreplica_c)

.control
set num_threads=1
tran 0.5n 40u 0 $&tmax
let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
meas tran supply_volts find v(supply) at=2u
let rail = v(vdd_ip) - v(vss_ip)
meas tran rail_ripple pp rail from=35.5u to=40u
let ripple_mvpp = rail_ripple*1000
let threshold_v = supply_volts/2
echo "threshold_v = $&threshold_v"
echo "ripple_mvpp = $&ripple_mvpp"
echo "ramp_end_us = 1"
echo "enable_us = 1.5"
echo "window_start_us = 35.5"
echo "window_stop_us = 40"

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
