* whole-circuit harness: the IP between vdd_ip and vss_ip, enable from a kit cell, clk_out loaded
.include ../spice/bhisti_clock.spice
.include ../build/seq/bhisti_seq.spice
.include replica.inc

* The kit cells are simulated extracted, with their junctions and wiring. The trapezoidal
* rule rang on a latch's inner nodes when a window edge fell inside one 0.3 ns step and
* flipped the closed latch with its D input steady (tt, 1.98 V); Gear integration damps
* that ringing. With Gear, 0.3 ns agrees with 0.15 ns within 0.05% (runs/convergence),
* and KLU keeps the small steps affordable.
.option klu
.option method=gear

renable enable_src enable_in 1k
xenable enable_in vss_ip vss_ip vdd_ip vdd_ip en sky130_fd_sc_hd__buf_2

xdut vdd_ip vss_ip en clk_out bhisti_clock

xload clk_out vss_ip vss_ip vdd_ip vdd_ip clk_load sky130_fd_sc_hd__clkbuf_8
cload clk_out 0 100f
