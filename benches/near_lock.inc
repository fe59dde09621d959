* Start near lock: the accuracy, line and tone decks hold the supply at its level from t = 0 and
* start from the operating point with en low, so the bias cell, vcmi behind its 4 us filter, the
* input common-mode loop and the ring's driver start where they settle, and no power-up has to be
* waited out. The lock and restart decks start from power-up instead.
*
* The operating point is taken with the integrator's outputs and the CMFB node held at the values
* below, which the supply tells apart by corner, and its inputs held together at half the starting
* supply (supply_start, set by the deck before it includes this file), where vcmi sits. Cint then
* starts with the differential charge that it holds at lock, and the CMFB's switched capacitors,
* which set no DC level of their own, start at their locked charge. Left free, the inputs of a
* mismatch sample would take whatever the sinks' and sources' mismatch sets against the
* pseudo-resistors (0.4 V apart in one sample), and Cint would start far from lock. The values
* are the locked ctlp - ctln, output common mode and CMFB node of the corners' last whole runs at
* the nominal supply (tt 1.80 V, ss_cold 1.62 V, ff_hot 1.98 V), written here by hand. A sample, temperature or supply that locks elsewhere settles from
* them, and the worst single cycle of each window shows how far it has come.
.param control_start = {vdd < 1.71 ? 0.008 : (vdd < 1.89 ? -0.131 : -0.047)}
.param output_cm_start = {vdd < 1.71 ? 0.906 : (vdd < 1.89 ? 0.924 : 0.942)}
.param cmfb_start = {vdd < 1.71 ? 0.687 : (vdd < 1.89 ? 0.650 : 0.611)}
.ic v(xdut.ctlp)={output_cm_start + control_start/2} v(xdut.ctln)={output_cm_start - control_start/2}
.ic v(xdut.xota.vctl)={cmfb_start}
.ic v(xdut.inp)={supply_start/2} v(xdut.inn)={supply_start/2}
