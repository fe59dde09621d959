# Cycle-to-cycle alternation from the detector's leg routing

The CI run of commit 23fdd67 (clean clone, 2026-12-24) read tone_baseline 0.134% at tt against 0.05%. In its lock run at tt the locked detector cycles alternated between -0.238% and -0.092% of the period (0.146% peak to peak), at ss_cold between 0.00% and -0.08%, at ff_hot between -0.21% and -0.07%; a settled window alone then gives a baseline of about 0.073%. The CI run of commit 9e17d35, with the earlier detector and integrator, had read 0.031%.

Each run below is the accuracy deck at tt, started from the operating point at full supply (benches/near_lock.inc of commit 52121e3) and run for 10 us, with the design files of commit 23fdd67 except where the row says otherwise; `signoff sim signoff/bhisti_clock.toml accuracy --corner tt --samples 0`, detector and integrator extracted, reltol=1e-4 and a 0.6 ns limit. The alternation is read from the last six detector cycles.

| Run | Detector | Integrator | Alternation, peak to peak |
|---|---|---|---|
| 1 | commit 23fdd67 | commit 23fdd67 | 0.146% (-0.243 / -0.098) |
| 2 | commit e897cd9 (before the plate-coupling routing) | commit 23fdd67 | 0.029% (-0.313 / -0.283) |
| 3 | commit 23fdd67 | commit e897cd9 (switched refresh) | 0.16% (+0.07 / -0.09) |
| 4 | commit 52121e3 (leg tracks moved) | commit 23fdd67 | 0.054% (-0.176 / -0.121) |

Runs 2 and 3 place the cause in the detector. Its extracted netlist at commit 23fdd67 couples the B leg's far end fb to xfer by 2.12 fF and the A leg's far end fa to xfer_b by 1.20 fF (0.08 and 0.64 fF at commit e897cd9). The far ends float from the end of detect to the end of transfer, so xfer's rise puts about 3.8 fC into leg B and xfer_b's fall about -2.2 fC into leg A, which reach the integrator with the sample; a charge of fixed sign between the plates becomes an alternating one after the polarity crossing. At about 25 fC for 1% of the period and a loop gain of 0.47, 6 fC gives an alternation of the order seen.

Commit 52121e3 moves the leg tracks beside tp and tn and runs xfer and xfer_b above the reset nets: each leg's coupling to xfer and xfer_b is below 0.1 fF. The plates bench reads plate_coupling 0.089 / 0.066 / 0.077% and plate_balance 0.068 / 0.000 / 0.039% at tt / ss_cold / ff_hot with that routing, and signoff/bhisti_pd.toml ends SIGNOFF PASS.
