* bhisti_clock restart: en dropped for 2 us in detect, in transfer and in reset once locked

.include harness.inc

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd_ip 2
rground vss_ip 0 2

* en follows the supply; each drop source pulls it low for 2 us once the run has stopped in its slot
venable enable_src drop_detect pwl(0 0 1.5u 0 1.51u {vdd})
vdrop_detect drop_detect drop_transfer pulse(0 {-vdd} 1 1n 1n 2u 1)
vdrop_transfer drop_transfer drop_reset pulse(0 {-vdd} 1 1n 1n 2u 1)
vdrop_reset drop_reset 0 pulse(0 {-vdd} 1 1n 1n 2u 1)

.save v(xdut.det) v(xdut.xfer) v(xdut.rst) v(clk_out) v(vss_ip) v(supply) v(en) i(vreplica_r) i(vreplica_c)

.csparam supply_level = {vdd}

.control
set num_threads=1
let half = supply_level/2
let low = -supply_level
set half = "$&half"

* The run stops inside the slot, and en falls 20 ns later (10 ns in the shorter reset slot).
stop when time > 12u when v(xdut.det) > $half
tran $&tmax 27u 0 $&tmax
let drop = time[length(time) - 1] + 20n
let drop_detect_us = drop * 1e6
alter @vdrop_detect[pulse] = [ 0 $&low $&drop 1n 1n 2u 1 ]
delete all

stop when time > 17u when v(xdut.xfer) > $half
resume
let drop = time[length(time) - 1] + 20n
let drop_transfer_us = drop * 1e6
alter @vdrop_transfer[pulse] = [ 0 $&low $&drop 1n 1n 2u 1 ]
delete all

stop when time > 22u when v(xdut.rst) > $half
resume
let drop = time[length(time) - 1] + 10n
let drop_reset_us = drop * 1e6
alter @vdrop_reset[pulse] = [ 0 $&low $&drop 1n 1n 2u 1 ]
delete all
resume

let clk = v(clk_out) - v(vss_ip)
wrdata clk.txt clk
let detector = v(xdut.det) - v(vss_ip)
wrdata det.txt detector

* figures
meas tran supply_volts find v(supply) at=5u
let threshold_v = supply_volts/2
echo "threshold_v = $&threshold_v"
echo "ramp_end_us = 1"
echo "enable_us = 1.5"
echo "base_start_us = 10"
echo "drop_detect_us = $&drop_detect_us"
echo "drop_transfer_us = $&drop_transfer_us"
echo "drop_reset_us = $&drop_reset_us"
echo "drop_length_us = 2"
echo "observe_us = 3"
echo "stop_us = 27"

* each drop landed in its slot: the slot's signal as en fell
let at = drop_detect_us * 1e-6
meas tran detect_at_drop find v(xdut.det) at=$&at
let at = drop_transfer_us * 1e-6
meas tran transfer_at_drop find v(xdut.xfer) at=$&at
let at = drop_reset_us * 1e-6
meas tran reset_at_drop find v(xdut.rst) at=$&at
let slots_hit = (detect_at_drop gt $half) + (transfer_at_drop gt $half) + (reset_at_drop gt $half)
echo "slots_hit = $&slots_hit"

* CPU time for the record
rusage everything
.endc

.end
