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
