# Whole-circuit runs side by side

`tools/ngspice_scaling.sh` copies one run of the accuracy deck (tt, from the CI run of commit 35a659e), cuts it to 2.5 us, and runs 1, 2, 4, 6 and 8 copies at once on this 8-core machine with nothing else running. The table gives ngspice's mean analysis time of a copy and the simulated time that all copies together make in a second.

Run of 2026-12-24, 12:33 UTC, with the committed script:

| Runs at once | Analysis time of a run (s) | Simulated microseconds a second, all runs |
|---|---|---|
| 1 | 49.9 | 0.050 |
| 2 | 45.4 | 0.110 |
| 4 | 70.8 | 0.141 |
| 6 | 79.7 | 0.188 |
| 8 | 83.0 | 0.241 |

An earlier run of the same steps by hand, 40 minutes before, read 51.9, 46.7, 57.6, 73.9 and 101.9 s, which makes 0.048, 0.107, 0.174, 0.203 and 0.196 simulated microseconds a second.

A copy run alone costs about 20 CPU seconds a simulated microsecond. With eight at once each costs 1.7 to 2 times that, and with six 1.5 to 1.6 times. Where the extra cost goes is not known: the machine is a virtual one whose cores may share the host's, and the two runs disagree on whether eight or six gives more simulated time a second. The CPU minutes of a whole CI run therefore depend on how many runs share the machine, and a two-core machine spends about 19 CPU seconds a simulated microsecond.

`make signoff` runs signoff with `-j 6` on a machine with six cores or more (the number of cores where fewer), which lowers the CPU time of each run. The two measurements put its simulated time a second 22% below and 4% above that of eight, so the wall time of CI may grow; runs/ci_time.md records what it did.
