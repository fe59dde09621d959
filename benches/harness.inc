* whole-circuit harness: the IP between vdd_ip and vss_ip, enable from a kit cell, clk_out loaded
.include ../spice/bhisti_clock.spice
.include ../build/seq/bhisti_seq.spice
.include replica.inc

* A time step of at most 0.3 ns keeps the kit flip-flops from stepping over their own clock edges;
* with longer steps they toggled twice or not at all. KLU makes the small steps affordable.
.option klu

renable enable_src enable_in 1k
xenable enable_in vss_ip vss_ip vdd_ip vdd_ip en sky130_fd_sc_hd__buf_2

xdut vdd_ip vss_ip en clk_out bhisti_clock

xload clk_out vss_ip vss_ip vdd_ip vdd_ip clk_load sky130_fd_sc_hd__clkbuf_8
cload clk_out 0 100f
