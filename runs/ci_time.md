# Time of a whole CI run

`bash .ci/run` on commit 14c16c9, in a clean clone with an empty HOME on this 8-core machine, 2026-12-23, timed by /usr/bin/time: 17 min 56 s from start to the last line, ending SIGNOFF OPEN with exit 0. Its processes used 6174 s of user and 20 s of system CPU time, 103 CPU minutes in all, against the budget of 180. Of the wall time, `signoff run` took 1068 s in its spec check. The clone had no ../shared beside it, so signoff's lock check read N/A there; in the working tree beside ../shared the same check passed.

runs/cpu_times.md gives ngspice's own analysis time for every bench of this run, 104.7 minutes in all, as ngspice prints it; that is a little above what /usr/bin/time counted, so ngspice's figure is not pure CPU time and the larger one is the one to budget. On a two-core machine 105 CPU minutes make about 53 minutes of wall time at best, within CI's 120-minute stop; the longest single run (the lock bench at ff_hot, about 10 minutes) sets the tail.

## Commit 7600fb0

`bash .ci/run` on commit 7600fb0 was started in a clean clone with an empty HOME on this 8-core machine at 18:33 on 2026-12-23. At 19:05, after 32 minutes, the spec check of signoff/bhisti_clock.toml had finished 43 of its 45 runs, and the lock run at ff_hot and the temperature sweep were still running. Every figure that had finished equalled the run recorded in runs/cpu_times.md. The run's end, its verdict and its total CPU time were not observed. It had already passed the 30-minute aim for 8 cores, and that recorded run summed 294 minutes of ngspice analysis against a budget of 180.
