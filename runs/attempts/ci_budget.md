# CI time at the converged setting

Aim of this release: the whole CI run within 150 CPU minutes and 25 minutes on this 8-core machine, to leave room for the model's bench, with the whole-circuit decks at the converged setting (reltol=1e-4, 0.6 ns step limit; runs/convergence). The project's own limit is 180 CPU minutes, so that CI lands on a two-core machine within its 120-minute stop. Each attempt is a clean-clone `bash .ci/run` with nothing else running, timed by /usr/bin/time (runs/ci_time.md).

| Attempt | Commit | What changed | Wall | CPU minutes | Verdict |
|---|---|---|---|---|---|
| 1 | 23fdd67 | converged setting; accuracy 7.5 us, tone 27.5 us, line 23.5 us after a 1 us power-up; lock 30 us | 31 min 26 s | 199.4 | FAIL: tone_baseline at tt, windows unsettled |
| 2 | 937c497 | decks start from the operating point at full supply; accuracy 7 us, line 18.5 us, tone 26.5 us; lock kick at 22 us, 26 us in all | 22 min 6 s | 147.4 | FAIL: two mismatch samples unsettled in their window |
| 3 | 921d76c | integrator inputs held in the operating point; accuracy window 6.5 to 9.5 us | 26 min 19 s | 179.1 | OPEN, only rows not built |
| 3, again | 5b35001 | none to the decks (records only) | 27 min 16 s | 190.2 | OPEN, the same figures |
| 3, third | 35a659e | none to the decks | 31 min 0 s | 216.4 | OPEN, the same figures |
| 4 | d5df8dc | signoff at six runs at once instead of eight | 28 min 59 s | 165.1 | OPEN, the same figures |
| 5, first | 889604c | the model bench, accuracy window 2 us, temperature runs one at a time, signoff at four runs at once | 52 min 36 s | 172.1 | PASS (block benches of another job shared the machine) |
| 5 | 5b203f7 | the same decks, temperature runs side by side again | 41 min 9 s | 152.1 | PASS |

Attempt 2 met the aim, but its figures for two mismatch samples were not locked figures, so it does not count. Attempt 3 came in at 179.1 CPU minutes once and at 190.2 when the same decks ran again, so it does not hold even the project's 180-minute limit with any margin, let alone the aim.

Where the time goes in attempt 3 (runs/cpu_times.md, ngspice analysis minutes): the eleven accuracy runs 53.3 (the eight samples 40.0), tone 44.2, lock 35.7, line 29.3, the temperature sweep 17.6, the block benches 9.4. A simulated microsecond of the whole circuit costs about 0.4 to 0.6 CPU minutes at the converged setting, where the step is set by the tolerance, not by the 0.6 ns limit (about 3,500 time points a microsecond at tt).

## Attempt 4

Tried and set aside, each on the accuracy deck of the CI run of 35a659e, copied and run outside CI with one change:

- A looser truncation-error factor. With trtol = 20 a run used about a quarter less CPU time, and the period moved by 0.006 points at tt and 0.002 at ss_cold but by 0.11 points at ff_hot (-0.021% against -0.131%, with a worst cycle of 0.113%). With trtol = 50 at tt it moved by 0.045 points. Neither holds the convergence bar.
- Start values for more nodes. Holding the ring's supply nodes (vregp, vregn) and the locked output common mode in the operating point, and the integrator inputs 0, 15, 20, 25 or 30 mV above vcmi, left every detector cycle within about 0.03 points of the unchanged deck, at tt, ss_cold, ff_hot and in sample 4. The settling is the loop's own. In sample 2 the control moves from the nominal -0.131 V to its own -0.115 V, and in sample 4 to -0.105 V, removing about a third of the remaining error each detector cycle (a time constant near 1.35 us), while the inputs' difference stays within 1 mV of its final value from the start.
- Fewer runs at once. At eight runs at once each costs 1.7 to 2 times the CPU time of a run alone, at six 1.5 to 1.6 times (runs/ci_scaling.md). With `-j 6` the CI run took 165.1 CPU minutes, the least of the four quiet runs of these decks, and 28 min 59 s.

## Why the aim is out of reach with these runs

The whole-circuit runs simulate 346 us: eleven accuracy runs of 9.5 us, three tone runs of 26.5 us (20 us of which are the two 100 kHz tone periods that the specification names), three lock runs of 26 us (10 us of them the specified ramp), three line runs of 18.5 us and three temperature runs of 9.5 us. A mismatch sample starts with its control up to about 26 mV from its own lock (4% in period in sample 4) and the loop removes about a third of an error each 0.5 us detector cycle, so its window cannot open much before 6.5 us if it is to read within 0.02 points of the lock. A simulated microsecond costs 20 CPU seconds for a run alone and 29 to 41 with six to eight runs at once, and all runs together make 0.19 to 0.24 simulated microseconds a second. These 346 us therefore cost at least about 167 CPU minutes at six runs at once and take 24 to 30 minutes with perfect packing, so 150 CPU minutes and 25 minutes cannot both be met. Shorter windows would give figures that are not yet locked, which is how attempt 2 failed. On two cores, where each run costs about 19 CPU seconds a simulated microsecond, the same runs take about 110 CPU minutes and 55 minutes.

The project's own limit of 180 CPU minutes held in attempt 4 (165.1), but the next quiet run at six at once, of commit 2952dfb with the same decks and the logic and flow benches beside them, took 187.1 CPU minutes, its ngspice analysis 184.7 minutes against 163.8. The limit is therefore not held either. The lock bench's kick could come 3.5 us earlier, with its final window opening 3 us after the ramp, for about 5 CPU minutes; that was not done here, because its final window would then read the ss_cold lock about 0.14 points high. The row stays open in signoff/pending (ci_budget) with its best figure.

## Attempt 5

The model bench adds three whole-circuit locks of 13 detector cycles and its block runs, about 14 CPU minutes (4.2 to 4.8 minutes of ngspice analysis a corner). To make room:

- The accuracy window is 6.5 to 8.5 us instead of 6.5 to 9.5 us. Read again from the traces of the CI run of 2952dfb, the shorter window moves no corner or sample by more than 0.0063 points (sample 6). The accuracy and temperature runs are 1 us shorter each, 14 us in all.
- The lock bench's kick stays at 22 us. Its final window, read from 13 to 18.5 us in the same traces, still drifts (first and last eight periods differ by 0.28% at ss_cold and 0.08% at tt), so that window is not a locked figure. The tone baseline, read from 2.5 to 4.5 us, gives tone_baseline -0.051% at tt and moves the tone figures by up to 0.05 points, so the tone deck is not cut either.
- signoff runs four at once. The CPU time a simulated microsecond did not come down clearly: the accuracy samples cost 0.44 CPU minutes a simulated microsecond against 0.54 at six at once, the line runs 0.47 against 0.43.
- signoff starts the whole-circuit benches in the order of the rows that use them (design review R41). With the temperature sweep running one temperature at a time it was the last job, alone for about 12 minutes, and the first run of attempt 5 took 52 min 36 s. The sweep runs its three temperatures side by side again.

The run of 5b203f7, with nothing else running, took 41 min 9 s and 152.1 CPU minutes (9074 s user and 50 s system; ngspice analysis 143.0 minutes), and every configuration ended SIGNOFF PASS. The 180 CPU minutes hold with about 28 minutes to spare, more than the spread of an eighth seen between two quiet runs of the same decks in attempt 4 (165.1 and 187.1 CPU minutes). The 30 minutes that the specification aims at are not held: at four runs at once the 143.0 minutes of ngspice analysis alone take about 36 minutes. Six runs at once would bring the wall time near 30 minutes but put the CPU minutes at or over the limit, as attempt 4 showed. The row stays in signoff/pending with these figures.
