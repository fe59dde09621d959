# Loop gain across corners, bhisti_driver

The loop gain for each detector cycle scales with Kvco/f at lock, which the vco bench
reports as vco.kvco_lock_per_v. With the Vgs(MVA)/RV tail it came to 1.61 (tt),
1.27 (ss_cold) and 1.39 (ff_hot), so ss_cold has the lowest loop gain. These attempts try
to raise ss_cold toward 1.5 to 1.6 per volt, with tt at most about 1.65 and ff_hot at
most about 1.6, while keeping every lock point within about ±0.25 V.

## Screening method

The driver is screened with a DC deck (`dcg.sp` in build/work_drv/exp). It contains the
real bias cell bhisti_bias, the driver and the ring replica of the driver testbench.
For each corner the header current needed at lock is taken from the current design at
its lock point in the bias-cell screening sweep (-0.089 / +0.139 / -0.098 V). A candidate's
lock point is where its header current reaches that value, and its relative gain is
(dI/dV)/I there. The ring's own dlnf/dlnI and the bench differences are folded in with
one factor per corner, calibrated so that the current design reads 1.61 / 1.27 / 1.39.
These estimates come from schematic DC runs only. The analysis script is `dcan.py`, and
the run folders are build/work_drv/exp/dc_<name>.

## Where the ss_cold gain goes

The degeneration resistor alone explains little. RDEG (res_high_po 0.35 x 1200 um) is
1.195 / 1.278 / 1.119 MOhm, only 7 % higher at ss_cold than at tt. Operating points at
lock (folder dc_base) show three other losses at ss_cold:

| Loss | tt | ss_cold | ff_hot |
|---|---|---|---|
| MT1 current over MND current, nominally 0.5 | 0.464 | 0.395 | 0.540 |
| MH current over MDIO current, nominally 7 | 6.53 | 6.12 | 7.23 |
| Ring dlnf/dlnI at lock (sweep f800 of the screening decks) | 0.965 | 0.875 | 1.058 |

MT1 (W=1) and MND (W=2) fall in different width bins, and the pair works in weak
inversion, so the tail ratio moves with the corner. MDIO sits at its Vsg (0.68 V at
ss_cold) while MH is held at 0.20 V by its cascode. At L=1 this changes the ratio by about
10 % between corners. Less degeneration does not help. With RDEG cut to 20 um the
ss_cold/tt ratio of Kvco/f stays at 0.82 (dc_r20). Tying the pair bodies to their sources
raises every corner by the same 11 % (dc_b1200).

## Attempt 1: matched tail diode, L=2 mirror, cascoded control diode, RDEG 1300

The following changes were made:

- MND became two W=1 units, so that it matches MT1/MT2.
- MDIO, MCP and MH were lengthened to L=2 and widened to keep W/L (4, 4 and 28 um).
- MDC (lvt PMOS, W=1.43 L=0.5, gate on pcg) was placed between MDIO and ctl, so that MDIO sees the header's Vds.
- RDEG went to 1300 um to bring tt back down.

The DC screening (dc_v3r1200, dc_v3r1400) predicted about 1.67 / 1.49 / 1.34.

Schematic block runs, `signoff sim signoff/dev_drv.toml vco driver --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/work_drv/blocks1`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vco.kvco_lock_per_v | 1.628 | 1.399 | 1.346 |
| vco.lock_control_v (V) | -0.158 | -0.083 | +0.026 |
| driver.tone_pct | 0.259 | 0.521 | 0.158 |
| driver.headroom_mv | 19 | 64 | -310 |
| vco fmin / fmax (MHz) | 1.38 / 8.51 | 0.99 / 6.08 | 1.61 / 8.29 |

Duty, latched start and ramp start were met. The attempt is rejected on headroom. At
ff_hot the lvt diode's Vsg is only 0.25 V, while pcg leaves the header 0.39 V of Vds, so
MDC has no room (-310 mV margin). At tt its margin is 19 mV. A cascode that copies the
header's Vds cannot fit under the diode at ff_hot unless pcg moves.

## Attempt 2: matched tail diode and L=2 mirror, RDEG 1200

This is attempt 1 without MDC, with RDEG back at 1200 um. The DC screening (dc_v2)
predicted 1.70 / 1.44 / 1.40 before the bench correction that attempt 1 showed
(0.975 / 0.94 / 1.0).

Schematic block runs, `signoff sim signoff/dev_drv.toml vco driver --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/work_drv/blocks2`:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vco.kvco_lock_per_v | 1.648 | 1.388 | 1.387 |
| vco.lock_control_v (V) | -0.129 | -0.030 | +0.037 |
| driver.tone_pct | 0.256 | 0.509 | 0.157 |
| driver.headroom_mv | 110 | 72 | 70 |
| vco fmin / fmax (MHz) | 1.35 / 8.15 | 0.93 / 5.64 | 1.61 / 8.08 |

Duty (47.7 to 49.7 %), latched start and ramp start were met. The bias-cell screening
sweep (fsweep_b.sp, folder build/work_drv/exp/fb_v2, schematic transient at -0.2, 0 and
+0.2 V) places the lock points at -0.13 (tt), +0.01 (ss_cold) and -0.04 V (ff_hot). The
chord slopes around lock give 1.69, 1.34 to 1.39 and 1.42 per volt. The supply current
at lock is unchanged because the ring runs at the same frequency.

This is the design left in the schematic. ss_cold rises by about 9 %, to 1.39, and tt
sits at its 1.65 limit, so the 1.5 target at ss_cold is not reached. The remaining
gap comes from RDEG (+7 % at ss_cold), the ring's own dlnf/dlnI (0.875) and the
header current needed at lock (+5 %). The mirror error that the MDC cascode removed in
attempt 1 is worth a further 5 % at ss_cold. That gain can only be recovered if the
header's Vds at ff_hot is brought below the diode's Vsg, for example by moving pcg.
The whole-circuit accuracy run at ss_cold was not made for this design.

## Whole circuit

With this driver and Cint at 16.4 pF a side, the whole circuit (detector and integrator extracted, `signoff sim signoff/bhisti_clock.toml accuracy lock --corner ss_cold --samples 0`, run in the working tree before commit 8bd3951) gave accuracy.control_v = +0.008 V, accuracy.period_error_pct = -0.195%, lock.loop_gain = 0.344 and lock.settle_us = 0.38 at ss_cold. The loop gain at ss_cold rose from 0.298 with the driver of attempt 4 in runs/attempts/locked_control.md to 0.344, against the 9% that the block runs predicted.
