# Integrator step in its transfer state

runs/ota_step.txt holds what `signoff sim signoff/bhisti_clock.toml ota_step --corner tt,ss_cold,ff_hot --samples 0` printed on 2026-12-24, with the detector and integrator extracted, the detector routed as in commit 52121e3. The ota_step bench holds the state that carries a transfer (cm1 high, cm2 low, xfer high, benches/transfer_state.inc), steps the differential input and reads the output's overshoot and its settling to 0.1%. No row judges it; it checks that the margins of the ota bench, read in the same state, agree with a step.

| Corner | Overshoot | Settling to 0.1% | ota.pm_deg (CI run) |
|---|---|---|---|
| tt | 0.110% | 212.6 ns | 88.6 |
| ss_cold | 0.133% | 215.3 ns | 96.8 |
| ff_hot | 0.307% | 238.4 ns | 87.9 |

A two-pole loop with 88 to 97 degrees of margin is close to first order and overshoots by well under 1%, as the step shows.
