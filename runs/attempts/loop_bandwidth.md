# Loop bandwidth at ss_cold

At ss_cold the loop gain a detector cycle was the lowest of the three corners (0.24 with Cint 21.9 pF a side), which put the loop bandwidth below the 100 kHz tone and left each line window still settling from its supply step. Four rows missed there, and tone_baseline missed at every corner. Before these attempts the figures were, with the detector and integrator extracted (run of commit 7600fb0's tree, runs/cpu_times.md):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| line.line_pct | +0.17% | -0.62% | +0.53% |
| tone.vdd_tone_pct | 0.54% | 1.02% | 0.42% |
| tone.gnd_tone_pct | 0.50% | 1.26% | 0.44% |
| tone.baseline_pct | +0.11% | -0.46% | +0.15% |
| lock.loop_gain | 0.36 | 0.24 | 0.37 |

With one detector cycle of delay, the error transfer from a disturbance on the ring to the frequency is (z - 1)/(z - 1 + L). At 100 kHz and a detector cycle of 0.61 us (ss_cold) a loop gain of 0.24 passes 93% of the ring's own supply sensitivity, 0.32 passes 85% and 0.5 passes 67%.

## Attempt 1: Cint 16.4 pF a side

The Cint array went from 12 to 9 units of 30 x 30 um a side (3 rows of 6 in the checkerboard), which raises the loop gain by 4/3 at every corner and shortens the input refresh's time constant from 3 to 4 us to 2.5 to 3 us. The integrator's configuration (signoff run signoff/bhisti_ota.toml) passed DRC, LVS, extraction and ota_phase_margin with the smaller array. The ring and driver were those of commit d02d226. Whole circuit, detector and integrator extracted, `signoff sim` with one corner and no samples:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lock.loop_gain | 0.451 | 0.315 | 0.489 |
| lock.settle_us | 2.09 | 4.51 | 1.05 |
| line.line_pct | not run | -0.314% | not run |
| tone.vdd_tone_pct | not run | 0.730% | not run |
| tone.gnd_tone_pct | not run | 0.885% | not run |
| tone.baseline_pct | not run | -0.287% | not run |
| accuracy.period_error_pct | not run | +0.026% | not run |

Line and both tones met at ss_cold. The tone bench's baseline window (8 to 12 us) still holds the end of acquisition: the detector cycles climb from -0.37% to +0.19% of the window's mean between 8 and 13 us, so tone_baseline still misses. The accuracy window at ss_cold drifts the same way. The lock bench (30 us, final window 20 to 26 us) shows the slow part of the settling at ss_cold falling by about 0.55 each 1.23 us, close to the input refresh's time constant.

## Attempt 2: the tracking driver with Cint 21.9 pF

The driver's tails were moved to a threshold-tracking current so that the loop locks in the middle half of its control range (runs/attempts/locked_control.md, attempt 4). That lowered the relative VCO gain at ss_cold, and with Cint at 21.9 pF the loop gain fell below its row there. Whole circuit, detector and integrator extracted, `signoff sim` at one corner with no samples:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lock.loop_gain | 0.341 | 0.191 | 0.289 |
| line.line_pct | not run | -0.848% | not run |
| tone.vdd_tone_pct | not run | 1.221% | not run |
| tone.gnd_tone_pct | not run | 1.518% | not run |
| tone.baseline_pct | not run | +0.441% | not run |

Every ss_cold figure was worse than before the attempts.

## Attempt 3: the tracking driver with Cint 16.4 pF

The two changes together, same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lock.loop_gain | 0.454 | 0.298 | 0.420 |
| lock.settle_us | 0.87 | 5.04 | 0.48 |
| line.line_pct | not run | -0.315% | not run |
| tone.vdd_tone_pct | not run | 0.604% | not run |
| tone.gnd_tone_pct | not run | 0.818% | not run |
| tone.baseline_pct | not run | -0.245% | not run |

## Attempt 4: matched tail copy and L=2 header mirror (the design)

The tail diode was split into units matching the tail devices and the header mirror went to L=2, which raised the relative VCO gain at ss_cold by about 9% and brought the driver's supply-tone figure back to 0.26 / 0.51 / 0.16% (runs/attempts/loop_gain_corners.md, attempt 2). The accuracy deck was shortened to 12 us and the line deck to 32 us before the line runs below. Same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lock.loop_gain | not run | 0.344 | not run |
| lock.settle_us | not run | 0.38 | not run |
| line.line_pct | -0.019% | -0.117% | -0.036% |
| tone.vdd_tone_pct | 0.357% | 0.488% | 19.7% |
| tone.gnd_tone_pct | 0.318% | 0.574% | 0.241% |
| tone.baseline_pct | +0.031% | +0.038% | +0.014% |
| accuracy.control_v | -0.131 V | +0.008 V | -0.047 V |

The tt and ff_hot tone figures come from the step-halving runs (runs/convergence, crossings configuration, the 0.3 ns deck). Line regulation, the ground tone and the zero-tone baseline are met at all three corners, and so is the supply tone at tt and ss_cold. At ff_hot one sequencer latch flipped within a single 0.3 ns step at 13.547 us, which the deck with a 0.15 ns limit does not do (0.229%); that case stands in signoff/pending under supply_tone and bad_cycles_tone. The CI run of this design gives the figures of record (doc/datasheet.md).
