* whole-circuit harness: the IP between vdd_ip and vss_ip, enable from a kit cell, clk_out loaded
.include ../spice/bhisti_clock.spice
.include ../build/seq/bhisti_seq.spice
.include replica.inc

* The kit cells are simulated extracted, with their junctions and wiring. Gear damps the
* ringing of a latch's inner nodes that trapezoidal integration showed, and KLU keeps the small
* steps affordable. reltol=1e-3 with a 0.3 ns limit was not converged: a closed latch flipped
* within one step (tone, ff_hot) and the period moved by 0.04 points with the step halved.
* reltol=1e-4 with a 0.6 ns limit holds the latch and agrees with 0.15 ns within 0.003 points.
* Every deck that includes this file passes tmax to tran.
.option klu
.option method=gear reltol=1e-4
.csparam tmax=0.6n

renable enable_src enable_in 1k
xenable enable_in vss_ip vss_ip vdd_ip vdd_ip en sky130_fd_sc_hd__buf_2

xdut vdd_ip vss_ip en clk_out bhisti_clock

xload clk_out vss_ip vss_ip vdd_ip vdd_ip clk_load sky130_fd_sc_hd__clkbuf_8
cload clk_out 0 100f
