# Kit cells of the RTL (phase windows, switch drivers, clock buffer) stay as
# drawn: resizing, buffer removal or merging could give a latch gate a hazard
# or skew a switch pair.
set kit_cells {
  u_window_* sky130_fd_sc_hd__and2b_1
  g_driver*.u_true sky130_fd_sc_hd__buf_2
  g_driver*.u_comp sky130_fd_sc_hd__inv_2
  u_clk_out sky130_fd_sc_hd__clkbuf_4
}
set kept {}
foreach {pattern master} $kit_cells {
  foreach cell [get_cells $pattern] {
    if { [get_property $cell ref_name] != $master } {
      error "[get_full_name $cell] is [get_property $cell ref_name], not $master"
    }
    lappend kept $cell
  }
}
if { [llength $kept] != 17 } {
  error "expected 17 kit cells in bhisti_seq, found [llength $kept]"
}
set_dont_touch $kept

# conb_1 next to some cells breaks npc.2 in the kit's deck
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
