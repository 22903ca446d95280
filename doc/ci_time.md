# CI time

The budget is 120 CPU-minutes for the sign-off with the planted faults, 20 minutes on 8 cores and about an hour on 2.

The run that made the README's tables (`.ci/run` in a fresh clone of commit 6b949e6 on 8 cores, timed with `time`) took 10.6 minutes of wall time and 63 CPU-minutes (61.9 user, 1.0 system), inside the budget. A mismatch sweep of three single-threaded simulations at a time ran on the same machine at a lower priority, so the wall times below are longer than on an idle machine, while the CPU figure is that of CI alone.

The time fell from 142 CPU-minutes in the CI run of commit 3419d59 after the ladder drivers were redrawn with fewer fingers. The extracted array then holds 110 transistors instead of 792, and every bench of the whole circuit runs about 2.5 times faster (the carry bench at tt_27C_1v80 with 10 samples took 470 s of CPU before and 191 s after, `signoff sim` of the carry bench).

The checks' seconds, read from each configuration's `build/signoff/NAME/report.json`:

| Configuration | Check | Seconds (wall) |
|---|---|---|
| ascr2r | lock | 0 |
| ascr2r | spec (every bench at every corner and sample) | 567 |
| ascr2r | faults (four planted faults) | 27 |
| ladder_array | drc, lvs, pex, spec and its layout fault | about 70 together |

The spec check runs its benches side by side. The time of each bench below is the sum over its runs of the time from writing the run's first file to the last one, in the same run folder, so it approximates CPU time with one thread a run, and it runs high where the machine was shared.

| Bench | Runs | Minutes |
|---|---|---|
| dac | 3 | 28.4 |
| calibration | 30 | 21.1 |
| carry | 30 | 7.7 |
| model | 31 | 7.0 |
| settle | 6 | 5.0 |
| stability | 9 | 4.6 |
| trim | 3 | 3.4 |
| flow | 1 | 2.0 |
| comparator, fullscale, noise, buffer_op, ladder, startup, logic, reset | 21 | 0.8 |
