* bhisti_clock: frequency-locked 4.0 MHz reference clock

.subckt bhisti_clock VDD VSS en clk_out

* reference
xbias VDD VSS nbias ncas pbias pcas vcm vcmi bhisti_bias

* period detector into the integrator's virtual ground
xpd VDD VSS det det_b rst rst_b xfer xfer_b pol pol_b inp inn bhisti_pd
cwire_inp inp VSS 10f
cwire_inn inn VSS 10f

* integrator
xota VDD VSS inp inn ctlp ctln nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b bhisti_ota
cwire_ctlp ctlp VSS 20f
cwire_ctln ctln VSS 20f

* ring driver and ring
xdriver VDD VSS ctlp ctln nbias ncas pbias pcas vregp vregn bhisti_driver
xvco VDD VSS vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco

* phase sequencer, sky130_fd_sc_hd cells
xseq VDD VSS en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 det det_b rst rst_b xfer xfer_b pol pol_b
+ cm1 cm1_b cm2 cm2_b clk_out bhisti_seq

.ends bhisti_clock
