# Step-limit convergence of the whole-circuit figures

Each file holds what `make convergence` printed: `signoff sim crossings/bhisti_crossings.toml BENCH --corner tt,ff_hot --samples 0`, where accuracy and tone are the CI decks (Gear integration, 0.3 ns step limit) and accuracy_half_step and tone_half_step are the same decks with the limit halved to 0.15 ns (written by the Makefile into build/convergence/). Every run is on schematics, with the kit cells extracted, one ngspice thread a run and no mismatch. A figure counts as converged where halving the step limit moves it by less than 0.05 percentage points.

| Figure | Corner | 0.3 ns | 0.15 ns | Change | Converged |
|---|---|---|---|---|---|
| accuracy.period_error_pct | tt | -0.099% | -0.061% | +0.039 points | yes |
| accuracy.period_error_pct | ff_hot | -0.065% | -0.017% | +0.048 points | yes |
| tone.baseline_pct | tt | +0.140% | +0.243% | +0.103 points | no |
| tone.baseline_pct | ff_hot | +0.136% | +0.384% | +0.248 points | no |
| tone.vdd_tone_pct | tt | +0.480% | +0.528% | +0.048 points | yes |
| tone.vdd_tone_pct | ff_hot | +0.319% | +0.656% | +0.337 points | no |
| tone.gnd_tone_pct | tt | +0.395% | +0.554% | +0.159 points | no |
| tone.gnd_tone_pct | ff_hot | +0.350% | +0.574% | +0.224 points | no |

The accuracy figure, a mean over an even number of detector cycles, is converged at both corners. The tone figures are the largest deviation of a single detector cycle, and single cycles alternate by 0.15 to 0.4% from cycle to cycle because the loop gain is near 1 (loop_gain in signoff/pending); which cycle is the largest moves with the step. Only the supply tone at tt moves by less than 0.05 points (0.048), so the tone figures do not count as converged, and signoff/pending lists them (tone_convergence) whatever their value.

Detector cycles that do not hold two clk_out periods (bad_cycles, counted after the 1 us supply ramp): none in any of these runs except the accuracy deck at ff_hot with the 0.3 ns limit, which missed one divider toggle at 3.23 us, while the loop was still acquiring and before the measured window (6 to 12 us). A deck that differed only in its ngspice start-up settings did not miss it, so whether that toggle is the simulator's or the restorers' slow edges at ff_hot (design review R11) is not settled.
