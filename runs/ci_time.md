# Time of a whole CI run

`bash .ci/run` on commit 2050be1, in a clean clone with an empty HOME on this 8-core machine, 2026-12-23: 38 min 45 s from start to the last line, ending SIGNOFF OPEN with exit 0. Of that, `signoff run` took 2316 s in its spec check.

The aim is 30 minutes, and this run misses it. The whole-circuit benches need a time step of at most 0.3 ns (see doc/failures.md), so the 20 whole-circuit runs (accuracy at three corners and eight samples, lock, line and tone at three corners, and three temperature decks) cost about 290 CPU minutes, with the three 90 us lock runs at about 17 minutes each setting the tail. Per-bench minutes are in runs/cpu_times.md.
