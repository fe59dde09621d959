# CI time at the converged setting

Aim of this release: the whole CI run within 150 CPU minutes and 25 minutes on this 8-core machine, to leave room for the model's bench, with the whole-circuit decks at the converged setting (reltol=1e-4, 0.6 ns step limit; runs/convergence). The project's own limit is 180 CPU minutes, so that CI lands on a two-core machine within its 120-minute stop. Each attempt is a clean-clone `bash .ci/run` with nothing else running, timed by /usr/bin/time (runs/ci_time.md).

| Attempt | Commit | What changed | Wall | CPU minutes | Verdict |
|---|---|---|---|---|---|
| 1 | 23fdd67 | converged setting; accuracy 7.5 us, tone 27.5 us, line 23.5 us after a 1 us power-up; lock 30 us | 31 min 26 s | 199.4 | FAIL: tone_baseline at tt, windows unsettled |
| 2 | 937c497 | decks start from the operating point at full supply; accuracy 7 us, line 18.5 us, tone 26.5 us; lock kick at 22 us, 26 us in all | 22 min 6 s | 147.4 | FAIL: two mismatch samples unsettled in their window |
| 3 | 921d76c | integrator inputs held in the operating point; accuracy window 6.5 to 9.5 us | 26 min 19 s | 179.1 | OPEN, only rows not built |
| 3, again | 5b35001 | none to the decks (records only) | 27 min 16 s | 190.2 | OPEN, the same figures |

Attempt 2 met the aim, but its figures for two mismatch samples were not locked figures, so it does not count. Attempt 3 came in at 179.1 CPU minutes once and at 190.2 when the same decks ran again, so it does not hold even the project's 180-minute limit with any margin, let alone the aim.

Where the time goes in attempt 3 (runs/cpu_times.md, ngspice analysis minutes): the eleven accuracy runs 53.3 (the eight samples 40.0), tone 44.2, lock 35.7, line 29.3, the temperature sweep 17.6, the block benches 9.4. A simulated microsecond of the whole circuit costs about 0.4 to 0.6 CPU minutes at the converged setting, where the step is set by the tolerance, not by the 0.6 ns limit (about 3,500 time points a microsecond at tt).

What remains to try, not tried in this release: the accuracy samples start up to 15% off lock although their locked control lies within 0.045 V of the nominal one, so a start that also holds the bias and the CMFB of each sample where it settles could shorten their 9.5 us decks; the temperature sweep repeats the tt accuracy run at 27 C; the lock bench spends its first 10 us on the specified supply ramp. The row stays open in signoff/pending (ci_budget).
