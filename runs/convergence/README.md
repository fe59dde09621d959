# Step-limit convergence of the whole-circuit figures

Each file holds what `signoff sim crossings/bhisti_crossings.toml BENCH BENCH_half_step --corner tt,ss_cold,ff_hot --samples 0` printed, as `make convergence` runs it. BENCH is the deck that CI runs (Gear, KLU, reltol=1e-4 and a 0.6 ns step limit, from benches/harness.inc); BENCH_half_step is the same deck with the limit halved to 0.3 ns, written by the Makefile into build/convergence/. The runs were made on 2026-12-24 in a clone of commit 921d76c (lock.txt at commit e26eadd, whose lock, harness and design files are the same), one `make convergence CONVERGE_BENCHES=BENCH` for each bench, the four side by side on this 8-core machine. The detector and integrator ran from their extracted layouts, the other blocks from schematics with the kit cells extracted, one ngspice thread a run and no mismatch. A figure counts as converged where halving the step limit moves it by less than 0.05 percentage points.

The table below was taken from the four files by a short script that reads each `BENCH CORNER: name=value` line; figures that are not percentages are listed with their change for the record.

| Figure | Corner | 0.6 ns | 0.3 ns | Change | Within 0.05 points |
|---|---|---|---|---|---|
| accuracy.period_error_pct | tt | -0.1499% | -0.1483% | +0.0015 points | yes |
| accuracy.worst_cycle_pct | tt | -0.0297% | +0.0291% | +0.0588 points | no |
| accuracy.control_v | tt | -0.131 V | -0.131 V | -8e-05 V | (not a percentage) |
| accuracy.input_cm_error_mv | tt | 10.85 mV | 10.85 mV | -0.002 mV | (not a percentage) |
| accuracy.power_uw | tt | 141.1 uW | 141.1 uW | +0 uW | (not a percentage) |
| accuracy.bad_cycles | tt | 0 | 0 | | yes |
| accuracy.period_error_pct | ss_cold | -0.0276% | -0.0280% | -0.0003 points | yes |
| accuracy.worst_cycle_pct | ss_cold | +0.0188% | +0.0183% | -0.0005 points | yes |
| accuracy.control_v | ss_cold | 0.007019 V | 0.006999 V | -1.98e-05 V | (not a percentage) |
| accuracy.input_cm_error_mv | ss_cold | 11.85 mV | 11.84 mV | -0.013 mV | (not a percentage) |
| accuracy.power_uw | ss_cold | 97.36 uW | 97.37 uW | +0.009 uW | (not a percentage) |
| accuracy.bad_cycles | ss_cold | 0 | 0 | | yes |
| accuracy.period_error_pct | ff_hot | -0.1308% | -0.1321% | -0.0013 points | yes |
| accuracy.worst_cycle_pct | ff_hot | -0.0256% | -0.0263% | -0.0006 points | yes |
| accuracy.control_v | ff_hot | -0.04634 V | -0.04647 V | -0.000131 V | (not a percentage) |
| accuracy.input_cm_error_mv | ff_hot | 10.84 mV | 10.85 mV | +0.004 mV | (not a percentage) |
| accuracy.power_uw | ff_hot | 220.2 uW | 220.2 uW | +0 uW | (not a percentage) |
| accuracy.bad_cycles | ff_hot | 0 | 0 | | yes |
| lock.final_error_pct | tt | -0.1482% | -0.1477% | +0.0005 points | yes |
| lock.settle_us | tt | 1.282 us | 1.282 us | +0.0001 us | (not a percentage) |
| lock.loop_gain | tt | 0.4475  | 0.4478  | +0.00032  | (not a percentage) |
| lock.drift_pct | tt | -0.0037% | -0.0036% | +0.0001 points | yes |
| lock.input_cm_error_mv | tt | -15.3 mV | -15.3 mV | -0.001 mV | (not a percentage) |
| lock.bad_cycles | tt | 0 | 0 | | yes |
| lock.final_error_pct | ss_cold | -0.0024% | -0.0035% | -0.0010 points | yes |
| lock.settle_us | ss_cold | 0.392 us | 0.392 us | +0 us | (not a percentage) |
| lock.loop_gain | ss_cold | 0.3138  | 0.3142  | +0.00039  | (not a percentage) |
| lock.drift_pct | ss_cold | +0.0193% | +0.0183% | -0.0010 points | yes |
| lock.input_cm_error_mv | ss_cold | -3.18 mV | -3.192 mV | -0.0118 mV | (not a percentage) |
| lock.bad_cycles | ss_cold | 0 | 0 | | yes |
| lock.final_error_pct | ff_hot | -0.1272% | -0.1283% | -0.0011 points | yes |
| lock.settle_us | ff_hot | 0.121 us | 0.1208 us | -0.00019 us | (not a percentage) |
| lock.loop_gain | ff_hot | 0.3901  | 0.3901  | +2e-05  | (not a percentage) |
| lock.drift_pct | ff_hot | -0.0060% | -0.0064% | -0.0003 points | yes |
| lock.input_cm_error_mv | ff_hot | -12.92 mV | -12.91 mV | +0.005 mV | (not a percentage) |
| lock.bad_cycles | ff_hot | 0 | 0 | | yes |
| line.line_pct | tt | -0.0191% | -0.0187% | +0.0004 points | yes |
| line.worst_cycle_pct | tt | +0.0329% | +0.0320% | -0.0009 points | yes |
| line.bad_cycles | tt | 0 | 0 | | yes |
| line.line_pct | ss_cold | -0.0814% | -0.0807% | +0.0008 points | yes |
| line.worst_cycle_pct | ss_cold | +0.0119% | +0.0105% | -0.0015 points | yes |
| line.bad_cycles | ss_cold | 0 | 0 | | yes |
| line.line_pct | ff_hot | -0.0280% | -0.0272% | +0.0008 points | yes |
| line.worst_cycle_pct | ff_hot | +0.0284% | +0.0300% | +0.0016 points | yes |
| line.bad_cycles | ff_hot | 0 | 0 | | yes |
| tone.baseline_pct | tt | +0.0374% | +0.0373% | -0.0001 points | yes |
| tone.vdd_tone_pct | tt | +0.3780% | +0.3789% | +0.0009 points | yes |
| tone.gnd_tone_pct | tt | +0.3794% | +0.3980% | +0.0186 points | yes |
| tone.bad_cycles | tt | 0 | 0 | | yes |
| tone.baseline_pct | ss_cold | -0.0355% | -0.0373% | -0.0018 points | yes |
| tone.vdd_tone_pct | ss_cold | +0.6178% | +0.6122% | -0.0055 points | yes |
| tone.gnd_tone_pct | ss_cold | +0.5092% | +0.5006% | -0.0086 points | yes |
| tone.bad_cycles | ss_cold | 0 | 0 | | yes |
| tone.baseline_pct | ff_hot | -0.0290% | -0.0292% | -0.0003 points | yes |
| tone.vdd_tone_pct | ff_hot | +0.2799% | +0.2816% | +0.0016 points | yes |
| tone.gnd_tone_pct | ff_hot | +0.2618% | +0.2668% | +0.0050 points | yes |
| tone.bad_cycles | ff_hot | 0 | 0 | | yes |

Every percentage figure moves by less than 0.05 points, and no run has a bad detector cycle. The one entry marked no is accuracy.worst_cycle_pct at tt, the signed worst single cycle of the window against its mean: the locked cycles alternate by about +-0.029% there, and which of the two nearly equal extremes is the larger flips with the step (magnitudes 0.0297 and 0.0291). The CI run's own figures, at the 0.6 ns limit, are in doc/datasheet.md.

The lock bench's input_cm_error_mv reads the input common mode in its final window, 6.5 to 12 us after its 10 us power-up, where the common-mode loop has not settled; the row input_common_mode is judged in the accuracy window instead (doc/design_review.rst, R35).
