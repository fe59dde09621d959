# bhisti_seq timing on the ring's eight phases

current_design bhisti_seq

# The phases rise an eighth of a period apart, with ph[i+4] the complement of
# ph[i]. The period is that of a 10 MHz ring. The loop locks the ring at up to
# about 5.5 MHz (fast corner), but before lock the integrator can drive it to
# full control, where the ring's block runs reached 8.5 MHz, and every window
# must keep its order then too.
set period 100.0
for {set i 0} {$i < 8} {incr i} {
  set rise [expr {$i * $period / 8.0}]
  create_clock -name ph$i -period $period \
    -waveform [list $rise [expr {$rise + $period / 2.0}]] [get_ports "ph\[$i\]"]
}

# Each window opens on the rise of one phase through its and2b's B pin and
# closes on the rise of a later phase through A_N, two steps on or, for run,
# one. The opening copy on the window's output has the window's own waveform,
# traced from the opening phase, so it sets each latch's cycle and its opening
# edge for setup. Its fall is traced through B, not A_N, so it takes no hold
# check.
foreach {window open close} {detect 0 2  run 3 4  divide 4 6  polarity 5 7} {
  create_generated_clock -name ${window}_open -source [get_ports "ph\[$open\]"] \
    -master_clock ph$open -edges {1 2 3} -edge_shift [list 0 [expr {($close - $open) * $period / 8.0 - $period / 2.0}] 0] \
    [get_pins u_window_$window/X]
}
set_false_path -hold -to [get_clocks *_open]

# The closing copy is the inverted closing phase, traced through A_N, and
# gives the real closing edge for hold. A latch launches as its window opens,
# so the closing copy launches nothing, and its rise is no window edge, so it
# takes no setup check. The tree builder stops on two clocks at one pin, so
# the closing copies are added once the tree is built, and hold is repaired
# after that.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  foreach {window close} {detect 2  run 4  divide 6  polarity 7} {
    create_generated_clock -name ${window}_close -source [get_ports "ph\[$close\]"] \
      -master_clock ph$close -divide_by 1 -invert -add [get_pins u_window_$window/X]
  }
  set_false_path -from [get_clocks *_close]
  set_false_path -setup -to [get_clocks *_close]
}
set_propagated_clock [all_clocks]

# Every latch input must settle before its window opens, which keeps every
# loop through two latches opaque. With no borrowing a latch is timed like a
# flip-flop on its opening edge, and nothing is timed through D to Q.
set_max_time_borrow 0 [all_registers -level_sensitive]

# en clears the latches and is sampled by the clock enable latch while ph[0]
# is low. It comes from the system with no relation to the ring. Each latch
# that it releases sees a steady input at that moment, en itself or logic of
# latches that en holds clear, so the release can fall in any window and
# needs no recovery check.
set_false_path -from [get_ports en]

# The same phase edge reaches both pins of a window, so the spread of input
# transitions only adds pessimism to the hold races at shared edges.
set_input_transition -min 0.1 [get_ports {ph[*] en}]
set_input_transition -max 0.5 [get_ports {ph[*] en}]

# detector and CMFB switch gates with wiring (estimate), and the specified
# clkbuf_8 input plus 100 fF on clk_out
set_load 0.02 [get_ports {det* rst* xfer* pol* cm1* cm2*}]
set_load 0.104 [get_ports clk_out]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Setup slack runs from the opening of a launching window to the next
# opening of the capturing one, 3/8 of a period at the least (polarity to
# polarity_held). Hold slack is the race at an edge that opens one window and
# closes another: ph[2] opens the run window and closes the detect window.
# Not timed here: the outputs, whose edge order comes from the 45 degree
# phase steps and is checked by the whole-circuit benches; the gating of
# clk_out by the clock enable latch; flow through the latches; and en.
