# Locked control

The loop must lock with ctlp - ctln inside the middle half of the driver's range (-0.375 to +0.375 V) at tt, ss_cold and ff_hot (row locked_control, Design review case R16). Before these attempts the whole circuit locked at -0.32 V (tt), +0.05 V (ss_cold) and -0.65 V (ff_hot). Whole-circuit figures below come from `signoff sim signoff/dev_vco.toml accuracy --corner C --samples 0 -j 1`, with the detector and integrator simulated from their extracted layouts and the bias, driver and ring from schematics. Block figures come from `signoff sim signoff/dev_vco.toml vco driver --corner tt,ss_cold,ff_hot --samples 0`, on schematics.

## Where the spread comes from

The vco bench feeds the driver from a stand-in whose current follows 1/R of res_high_po. The bias cell is a beta multiplier, and its current does not follow 1/R. We ran the driver and ring schematics at control 0 with the bias cell's schematic in place of the stand-in (plain ngspice decks in build/work_vco/exp, same corner headers as signoff). The ring current it set was:

| Corner | Ring current, stand-in | Ring current, bias cell | 1/R against tt |
|---|---|---|---|
| tt | 3.64 uA | 3.68 uA | 1 |
| ss_cold | 2.76 uA | 2.31 uA | 0.92 |
| ff_hot | 4.91 uA | 6.27 uA | 1.09 |

With the bias cell, the ratio of the free-running frequency at control 0 to 1/tref was 1.53 (tt), 0.94 (ss_cold) and 1.94 (ff_hot), a spread of 2.07 where the stand-in shows 1.39. Interpolating those decks' frequency against control gave -0.32, +0.05 and -0.64 V, which matches the whole circuit, so we used these decks to screen changes before each whole-circuit run.

## Attempt 1: ring sizes only (failed)

We changed the ring alone, with the bias cell in place, and compared the frequency ratio at control 0 of ss_cold and ff_hot with that of tt. A ring that tracks would read 1 and 1.

| Ring change | ss_cold / tt | ff_hot / tt |
|---|---|---|
| none | 0.61 | 1.27 |
| MIM loads 8.3 x 8.3 um | 0.59 | 1.32 |
| every ring device twice as wide | 0.56 | 1.19 |
| cross-couplers half as wide | 0.60 | 1.34 |
| standard-Vt ring devices | no oscillation in the 3 us run | |

No ring change moved ss_cold by more than a few percent, while it needed about 1.6 times. The ring was left as it was.

## Attempt 2: tails from the ring rail over a resistor (failed)

The tails were fed from a res_high_po between vregp and a common-gate NMOS biased from nbias, so that the tail current would follow the ring swing over R. The common-gate node has a second stable state with no resistor current, and the circuit started there at every corner (ring on the floor current alone, 1.76 MHz at ff_hot, no response to control). This was dropped without a signoff run.

## Attempt 3: tails carry Vgs/R, RV 960 um

MT1 and MT2 were moved from nbias to a new node nt. A loop of MVA and MVB holds Vgs(MVA) across RV (res_high_po, 0.35 um wide), and MVD, MVM and MND copy the RV current to the tails. MVA runs a quarter of the pbias current at low density, so its Vgs follows the threshold, which makes the ring current grow at ss_cold and shrink at ff_hot against the beta-multiplier bias. MVB is lvt and 4 um wide, so that MVP keeps its Vds at ss_cold. MVMC, a cascode gated from pcg like the header, was added after the first driver run showed the tail copy moving with the supply tone (tone_pct 0.65, 1.02 and 0.46% without it).

The screening decks gave ratios of 0.74 (ss_cold / tt) and 0.98 (ff_hot / tt). With MVMC in place, the driver bench (run build/work_vco/drv3) gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| driver.headroom_mv | 126.3 | 101.3 | 57.9 |
| driver.tone_pct | 0.31 | 0.59 | 0.19 |

The whole circuit (runs build/work_vco/acc_tt, acc_ss_cold and acc_ff_hot) gave:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| accuracy.control_v | -0.014 V | +0.201 V | -0.020 V |
| accuracy.period_error_pct | -0.26 | +0.98 | -0.21 |
| bad_cycles | 0 | 0 | 0 |
| power | 126.6 uW | 86.2 uW | 198.9 uW |

Every corner was inside the middle half, but the ss_cold period error rose from +0.32% to +0.98%. The loop there was still settling in the 8 to 14 us window (the detector-cycle error fell from +2.2% at 8 us to +0.1% at 13 us), because the ring at control 0 started about 20% below 1/tref and the relative VCO gain at ss_cold is the lowest of the three.

## Attempt 4: RV 800 um

RV was shortened from 960 to 800 um, which raises the ring current by about a fifth at every corner. This moves tt and ff_hot down and brings ss_cold closer to zero, where the loop starts. The vco bench now also prints lock_control_v, the control at which the ring runs at 1/tref of the same R and C corner, and kvco_lock_per_v, the relative gain of that segment. Its bias stand-in still follows 1/R, so it leaves out the bias cell's own drift.

Block benches (run build/work_vco/blocks), against the figures before these attempts in brackets:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vco.fmin_mhz | 1.35 (1.48) | 0.91 (0.91) | 1.61 (2.23) |
| vco.fmid_mhz | 4.56 (6.07) | 2.86 (3.56) | 5.05 (7.55) |
| vco.fmax_mhz | 7.56 (9.89) | 4.69 (5.87) | 8.53 (12.02) |
| vco.kvco_mhz_per_v | 6.35 (6.29) | 4.20 (4.19) | 6.82 (6.86) |
| vco.lock_control_v | -0.087 | +0.094 | -0.015 |
| vco.kvco_lock_per_v | 1.61 | 1.27 | 1.39 |
| vco.duty_pct | 49.3 | 48.0 | 50.4 |
| vco.latched_start, vco.ramp_start | 1, 1 | 1, 1 | 1, 1 |
| driver.headroom_mv | 120.2 (82.7) | 87.4 (65.9) | 58.0 (75.7) |
| driver.tone_pct | 0.32 (0.25) | 0.63 (0.49) | 0.19 (0.15) |

The supply tone on the header is worse than before at every corner. Part of it is the tail copy, since an ideal tail current in the ss_cold driver deck gave 0.45%, and lengthening MVD and MVM to 4 um gave 0.55% there. That change was not taken into the design.

Whole circuit (runs build/work_vco/acc3_tt, acc3_ss_cold and acc3_ff_hot):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| accuracy.control_v | -0.090 V | +0.131 V | -0.104 V |
| accuracy.period_error_pct | -0.32 | +0.41 | -0.20 |
| worst cycle | -0.10% | +0.68% | +0.05% |
| bad_cycles | 0 | 0 | 0 |
| power | 127.3 uW | 87.4 uW | 200.5 uW |

Before these attempts the whole circuit drew 124.2, 83.8 and 197.8 uW, so the new branch costs about 3 uW. Power at ff_hot was already above the 150 uW row before these attempts.

Lock bench, `signoff sim signoff/dev_vco.toml lock --corner C --samples 0 -j 1` (runs build/work_vco/lock_ss and lock_ff, detector and integrator extracted), with the figures before these attempts in brackets where known:

| Figure | ss_cold | ff_hot |
|---|---|---|
| lock.loop_gain | 0.191 (0.24) | 0.289 (0.37) |
| lock.settle_us | 7.01 | 0.83 |
| lock.input_cm_error_mv | -9.8 | -19.3 |
| lock.control_v | +0.135 | -0.104 |
| lock.final_error_pct | -0.10 | -0.20 |
| bad_cycles | 0 | 0 |

The loop gain at ss_cold is now below the 0.2 limit of row loop_gain. The tails now scale with Vgs(MVA)/R, while the pair's swing still scales with 1/RDEG, so the relative VCO gain falls where the threshold is highest. The loop gain at tt was not measured. A steeper pair at ss_cold (a shorter RDEG, or a share of the tail kept on nbias) is the next thing to try. It must keep kvco_lock_per_v at tt below about 1.7.

## In the design

Attempt 4 went into the design with two later changes to the driver (a tail diode of two units matching the tail devices, and the header mirror at L=2; runs/attempts/loop_gain_corners.md) and Cint at 16.4 pF a side. The accuracy runs of that design (detector and integrator extracted, run in the working tree before commit 8bd3951) read accuracy.control_v = -0.131 V at tt (14 us deck), +0.008 V at ss_cold (14 us deck) and -0.047 V at ff_hot (12 us deck). Row locked_control is met at the three corners; the CI run gives the figures of record.
