# global_connect skips dont_touch cells (ODB-0383) and would leave the kit
# cells without supply, so they are released for the grid and kept after it.
unset_dont_touch [get_cells {u_window_* g_driver* u_clk_out}]
