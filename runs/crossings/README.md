# Runs outside CI

Each file holds what `signoff sim` printed for one bench over the corners of crossings/bhisti_crossings.toml, with the commands of `make crossings`, failures included. Every run is on schematics, with one ngspice thread a run and no mismatch.

| File | Bench | Corners |
|---|---|---|
| ref.txt | reference start-up, 10 us and 1 ms ramps | ss_cold_rc_low, ss_cold_1v57, ff_hot_1v62, ss_hot, sf, fs |
| ota.txt | integrator loop margins | the same six |
| transfer.txt | charge moved in the transfer slot | the same six |
| plates.txt | plate and far-end terms | the same six |
| driver.txt | driver headroom and header tone | the same six |
| vco.txt | ring range, latched and ramp start | the same six |
| vco_slow_ramp.txt | ring start from a 1 ms supply ramp | tt, ss_cold, ff_hot, sf, fs |
| restart.txt | whole circuit, en dropped for 2 us in detect, transfer and reset | tt, ff_hot |
| ripple_clk_tt.txt, ripple_half_tt.txt | whole circuit under a CPU load in step with clk_out, and with half of it | tt |

The corner names read as follows: ss_cold_rc_low is ss, -40 C, 1.62 V with low R and C; ss_cold_1v57 is ss, -40 C at the tone's trough of 1.57 V with high R and C; ff_hot_1v62 is ff, 125 C, 1.62 V with high R and C; ss_hot is ss, 125 C, 1.62 V; sf and fs are at 27 C and 1.8 V.

The whole-circuit start-up from a 1 ms ramp (bench lock_slow_ramp) has not been run. At the 0.3 ns step limit of the whole-circuit benches, 1.08 ms of the whole circuit costs several CPU hours (about 13 CPU seconds a simulated microsecond at tt with extracted kit cells), which did not fit this release. The ring's own start from a 1 ms ramp is covered by vco_slow_ramp.txt.

The whole-circuit ripple runs (ripple_clk_tt.txt, ripple_half_tt.txt) were rerun at commit bd31ef1 with the latch sequencer, extracted kit cells and Gear integration of the CI benches: period +1.28% and +0.73% at tt, no bad detector cycle. The other files hold block runs, which do not involve the sequencer.

With the drawn detector and integrator (commit 7600fb0), ota.txt, transfer.txt, plates.txt, driver.txt, vco.txt and restart.txt were rerun with the same commands as `make crossings`; the detector and integrator ran extracted. ref.txt, vco_slow_ramp.txt and the ripple runs were not rerun: the reference is unchanged, and the ripple runs and the ring's 1 ms ramp did not fit beside the CI run. The ring's stall at fs, 125 C, 1.98 V is not in these corners; it was found by the vco bench at fs with the temperature and supply set by `--at` and stands in signoff/pending.

With the threshold-tracking driver and Cint at 16.4 pF (commit 8bd3951), driver.txt and vco.txt were rerun on 2026-12-23 with the same commands as `make crossings`. The ring locks within -0.07 to +0.03 V of control (vco.lock_control_v, bias stand-in) and has duty of 46.6 to 52.7% at every crossing. At ff, 125 C, 1.62 V with high R and C (ff_hot_1v62) the vco bench counts one extra ph edge on the floor swing (floor_extra_edges = 1), with the control at its floor, far from the lock point; it is listed in signoff/pending. ota.txt, transfer.txt, plates.txt, restart.txt, ref.txt, vco_slow_ramp.txt and the ripple runs were not rerun with this driver and Cint.

With the integrator held in its transfer state (cm1 high, cm2 low, xfer high), the input common-mode loop and the detector routed clear of xfer (commit 52121e3), ota.txt was rerun on 2026-12-24 with the command of `make crossings`, the detector and integrator extracted. The margins are read at the last falling crossing of the return ratio with the phase wrapped: differential 88.3 to 102.6 deg and common mode 95.0 to 99.5 deg at the six crossings, where the bench in its old state printed -261.95 deg at ss_hot. The other files were not rerun with this release.
