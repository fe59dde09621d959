# Time of a whole CI run

`bash .ci/run` on commit 14c16c9, in a clean clone with an empty HOME on this 8-core machine, 2026-12-23, timed by /usr/bin/time: 17 min 56 s from start to the last line, ending SIGNOFF OPEN with exit 0. Its processes used 6174 s of user and 20 s of system CPU time, 103 CPU minutes in all, against the budget of 180. Of the wall time, `signoff run` took 1068 s in its spec check. The clone had no ../shared beside it, so signoff's lock check read N/A there; in the working tree beside ../shared the same check passed.

runs/cpu_times.md gives ngspice's own analysis time for every bench of this run, 104.7 minutes in all, as ngspice prints it; that is a little above what /usr/bin/time counted, so ngspice's figure is not pure CPU time and the larger one is the one to budget. On a two-core machine 105 CPU minutes make about 53 minutes of wall time at best, within CI's 120-minute stop; the longest single run (the lock bench at ff_hot, about 10 minutes) sets the tail.

## Commit 7600fb0

`bash .ci/run` on commit 7600fb0 ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-23 and was timed by /usr/bin/time. It took 31 min 38 s and exited 0. The verdicts were SIGNOFF OPEN for bhisti_clock (21 of 32 spec items passed, the rest pending) and SIGNOFF PASS for bhisti_ota and bhisti_pd. Its processes used 11394 s of user and 36 s of system CPU time, 190.5 CPU minutes in all. That is over the budget of 180 and over the 30-minute aim for 8 cores. The figures equal those of the working-tree run in runs/cpu_times.md.

## Commit 8bd3951

`bash .ci/run` on commit 8bd3951 ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-23 and was timed by /usr/bin/time. It took 33 min 42 s and exited 0. The verdicts were SIGNOFF OPEN for bhisti_clock (24 of 32 spec items passed, the rest pending) and SIGNOFF PASS for bhisti_ota and bhisti_pd. Its processes used 12634 s of user and 42 s of system CPU time, 211.3 CPU minutes in all, over the budget of 180 and the 30-minute aim. For its first 12 minutes two step-halving runs of the accuracy deck shared the machine with it.

Against commit 7600fb0 the whole-circuit runs simulate 15% less time (lock 30 us instead of 44, accuracy 12 instead of 14, line 32 instead of 35; 450 simulated microseconds in all instead of 529), but the CPU time did not fall. The cost of a Newton iteration was not steady: in this run the accuracy deck at tt took 2.7 ms of load time an iteration and the lock deck 1.3 ms, while the same accuracy deck run beside about eight other ngspice runs in the working tree took 1.3 ms. runs/cpu_times.md gives each bench's share of this run.

## Commit 9e17d35

`bash .ci/run` on commit 9e17d35, whose design files are those of 8bd3951, ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 26 min 6 s and exited 0, with the same verdicts and the same figures as the run of 8bd3951 (values.csv identical). Its processes used 10437 s of user and 34 s of system CPU time, 174.5 CPU minutes in all, within the budget of 180 and the 30-minute aim. The margin is thin: the run of 8bd3951, with two more ngspice runs beside it for 12 minutes, took 211.3. On two cores, 174.5 CPU minutes make about 88 minutes of wall time at best, within CI's 120-minute stop.

## Commit 23fdd67

`bash .ci/run` on commit 23fdd67 (whole-circuit decks at reltol=1e-4 and a 0.6 ns limit, accuracy, line and tone windows after a 1 us power-up) ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running. It took 31 min 26 s and exited 2 (SIGNOFF FAIL: tone_baseline 0.134% at tt). Its processes used 11920 s of user and 42 s of system CPU time, 199.4 CPU minutes, over the 180-minute limit.

## Commit 937c497

The same on commit 937c497 (settled starts, accuracy 7 us, lock 26 us): 22 min 6 s, 8815 s user and 29 s system, 147.4 CPU minutes, exit 2 (SIGNOFF FAIL: period_accuracy_mismatch, samples 6 and 7 at +1.39% and -1.36%, whose windows had not settled; doc/failures.md).

## Commit 921d76c

`bash .ci/run` on commit 921d76c ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 26 min 19 s and exited 0: SIGNOFF OPEN for bhisti_clock (27 of 33 spec items passed; the six open are the rows of the model, the logic bench and the flow, which are not built), SIGNOFF PASS for bhisti_ota and bhisti_pd. Its processes used 10716 s of user and 30 s of system CPU time, 179.1 CPU minutes in all.

That is within the project's limit of 180 CPU minutes by under one minute, and over the 150 CPU minutes and 25 minutes on 8 cores that this release aimed at to leave room for the model's bench; runs/attempts/ci_budget.md holds the attempts. On two cores 179.1 CPU minutes make about 90 minutes of wall time at best, within CI's 120-minute stop. runs/cpu_times.md gives ngspice's own analysis time for each bench of this run, 189.8 minutes in all; the temperature sweep ran its three decks side by side there, beside the other benches, so its figure (17.6 minutes) carries more contention than the rest.

## Commit 5b35001

`bash .ci/run` on commit 5b35001, whose design files, decks and configurations are those of 921d76c (later commits changed records, signoff/pending and one description), ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 27 min 16 s and exited 0 with the same verdicts and the same figures (doc/datasheet.md regenerated from it is identical). Its processes used 11375 s of user and 34 s of system CPU time, 190.2 CPU minutes, over the 180-minute limit; ngspice's own analysis time summed to 202.2 minutes, against 189.8 in the run of 921d76c. The accuracy runs took most of the difference (the eight samples 49.8 minutes against 40.0), with the same decks and the same number of time points, so the cost of a time point varies by up to a quarter between two quiet runs, as it did between the runs of 8bd3951 and 9e17d35. runs/cpu_times_5b35001.md gives each bench's time in this run. Two runs of the same design thus land at 179.1 and 190.2 CPU minutes: the limit of 180 is not met with any margin.

## Commit 35a659e

`bash .ci/run` on commit 35a659e, whose decks and design files are those of 921d76c (later commits changed records, comments and descriptions only), ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 31 min 0 s and exited 0 with the same verdicts (bhisti_clock SIGNOFF OPEN with only the rows not built, bhisti_ota and bhisti_pd SIGNOFF PASS). Its processes used 12947 s of user and 37 s of system CPU time, 216.4 CPU minutes. Three quiet runs of the same decks have now taken 179.1, 190.2 and 216.4 CPU minutes, so the 180-minute limit is not met.

## Commit d5df8dc

`bash .ci/run` on commit d5df8dc, whose decks and design files are those of 921d76c and whose Makefile runs signoff with `-j 6` (runs/ci_scaling.md), ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 28 min 59 s and exited 0 with the same verdicts, and values.csv is identical to that of the run of 35a659e. Its processes used 9875 s of user and 32 s of system CPU time, 165.1 CPU minutes, within the 180-minute limit and over the 150-minute aim. ngspice's own analysis time summed to 163.8 minutes (runs/cpu_times_d5df8dc.md), against 189.8 and 202.2 for the same decks at eight runs at once. The accuracy runs cost 29 CPU seconds a simulated microsecond and started first; the lock runs, which signoff starts after the accuracy, line and tone runs, ended last.

## Commit f2e70c5

`bash .ci/run` on commit f2e70c5 (records and a unit test beside the decks of d5df8dc) ran in a clean clone with an empty HOME and exited 0 with the same verdicts (bhisti_clock SIGNOFF OPEN with only the rows not built, bhisti_ota and bhisti_pd SIGNOFF PASS). It was not a quiet run: for most of it other jobs (the OpenROAD flow and Icarus benches of the sequencer) shared the machine. It took 39 min 49 s and 13302 s of user CPU time, 221.7 CPU minutes, which says nothing about the budget.

## Commit a47168d

`bash .ci/run` on commit a47168d (the flow bench added) ran in a clean clone with an empty HOME and exited 0: bhisti_clock SIGNOFF OPEN with only pending rows failing, bhisti_ota and bhisti_pd SIGNOFF PASS, with flow_violations 0, setup_slack 36.51 ns and hold_slack 0.83 ns. Other jobs shared the machine for all of it, so its 42 min 32 s and 11653 s of user CPU time (194.2 CPU minutes) say nothing about the budget.

## Commit a71d5bd

`bash .ci/run` on commit a71d5bd (the logic benches and the planted logic fault added) ran in a clean clone with an empty HOME and exited 0: bhisti_clock SIGNOFF OPEN with only pending rows failing (model_agreement and sequencer_netlist_bench), both planted faults caught, bhisti_ota and bhisti_pd SIGNOFF PASS. Other jobs shared the machine for part of it, so its 36 min 44 s and 11330 s of user CPU time (188.8 CPU minutes) say nothing about the budget. doc/datasheet.md is generated from this run.

## Commit 2952dfb

`bash .ci/run` on commit 2952dfb (the decks of d5df8dc, with the logic, logic_netlist and flow benches and the planted logic fault) ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 32 min 14 s and exited 0: bhisti_clock SIGNOFF OPEN with only pending rows failing and both planted faults caught, bhisti_ota and bhisti_pd SIGNOFF PASS. Its processes used 11184 s of user and 43 s of system CPU time, 187.1 CPU minutes, over the 180-minute limit. ngspice's own analysis time summed to 184.7 minutes against 163.8 for the same decks in the run of d5df8dc, so six runs at once left the cost of a time point varying by about an eighth between two quiet runs.

## Commit 889604c

`bash .ci/run` on commit 889604c (the run latch of R39, the model bench, the accuracy window of 2 us, signoff at four runs at once) ran in a clean clone with an empty HOME and exited 0: SIGNOFF PASS for bhisti_clock, with its three planted faults caught, and for bhisti_ota and bhisti_pd. Block benches of another job shared the machine for most of it. It took 52 min 36 s and 10274 s of user and 52 s of system CPU time, 172.1 CPU minutes; ngspice analysis summed to 163.5 minutes.

## Commit 5b203f7

`bash .ci/run` on commit 5b203f7 (the schematics drawn with wires, the temperature sweep side by side again) ran in a clean clone with an empty HOME on this 8-core machine on 2026-12-24 with nothing else running, timed by /usr/bin/time. It took 41 min 9 s and exited 0: SIGNOFF PASS for bhisti_clock, bhisti_ota and bhisti_pd, with every planted fault caught. Its processes used 9074 s of user and 50 s of system CPU time, 152.1 CPU minutes; ngspice analysis summed to 143.0 minutes (runs/cpu_times.md). doc/datasheet.md and its plots are generated from this run.
