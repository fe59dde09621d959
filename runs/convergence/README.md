# Step-limit convergence of the whole-circuit figures

Each file holds what `signoff sim crossings/bhisti_crossings.toml BENCH BENCH_half_step --samples 0` printed, as `make convergence` runs it. accuracy and tone are the CI decks (Gear integration, 0.3 ns step limit); accuracy_half_step and tone_half_step are the same decks with the limit halved to 0.15 ns, written by the Makefile into build/convergence/. The runs were made on 2026-12-23 in the working tree, with the schematics, layouts and decks of commit 8bd3951, the accuracy pair at tt and at ff_hot as two commands whose output accuracy.txt holds one after the other, and the tone pair at tt and ff_hot in one command. The detector and integrator ran from their extracted layouts, the other blocks from schematics with the kit cells extracted, one ngspice thread a run and no mismatch. A figure counts as converged where halving the step limit moves it by less than 0.05 percentage points.

| Figure | Corner | 0.3 ns | 0.15 ns | Change | Converged |
|---|---|---|---|---|---|
| accuracy.period_error_pct | tt | -0.278% | -0.298% | -0.020 points | yes |
| accuracy.period_error_pct | ff_hot | -0.192% | -0.234% | -0.042 points | yes |
| tone.baseline_pct | tt | +0.031% | -0.013% | -0.045 points | yes |
| tone.baseline_pct | ff_hot | +0.014% | +0.020% | +0.006 points | yes |
| tone.vdd_tone_pct | tt | 0.357% | 0.344% | -0.013 points | yes |
| tone.vdd_tone_pct | ff_hot | 19.679% | 0.229% | -19.45 points | no |
| tone.gnd_tone_pct | tt | 0.318% | 0.318% | +0.000 points | yes |
| tone.gnd_tone_pct | ff_hot | 0.241% | 0.213% | -0.029 points | yes |

The supply tone at ff_hot is not converged. In the 0.3 ns deck the sequencer latch that holds divided fell from 2.02 V to 0.08 V within one step at 13.547 us, with its gate window closed and its input steady (a rerun with the latch nodes saved showed it at the same instant). det missed a toggle, one detector cycle held three clk_out periods (bad_cycles 1), and the loop took a sample of the wrong length. The 0.15 ns deck has no bad cycle. This stands in signoff/pending under supply_tone and bad_cycles_tone.

ss_cold was not run with the step halved; neither were the line and lock decks.
