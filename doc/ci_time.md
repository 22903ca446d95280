# CI time

The budget is 120 CPU-minutes for the sign-off with the planted faults, 20 minutes on 8 cores and about an hour on 2.

The run that made the README's tables (`.ci/run` in a fresh clone of commit 3419d59 on 8 cores, timed with `time`) took 23.9 minutes of wall time and 142 CPU-minutes (140.5 user, 1.5 system). It is over the budget by about 22 CPU-minutes, and the overrun is listed on `signoff/pending`.

The checks' seconds, read from each configuration's `build/signoff/NAME/report.json`:

| Configuration | Check | Seconds (wall) |
|---|---|---|
| ascr2r | lock | 0 |
| ascr2r | spec (every bench at every corner and sample) | 1398 |
| ascr2r | faults (two planted faults, full_scale and startup_current at three corners each) | 15 |
| ladder_array | drc (KLayout on one thread, Magic) | 6 |
| ladder_array | lvs | 4 |
| ladder_array | pex | 4 |
| ladder_array | spec (area and the ladder bench at tt) | 8 |
| ladder_array | faults (the layout short, rebuilt and caught by lvs) | 5 |

The spec check runs its benches side by side. The time of each bench below is the sum over its runs of the time from writing the run's deck to the last line of its log, in the same run folder, so it approximates CPU time with one thread a run.

| Bench | Runs | Minutes |
|---|---|---|
| calibration | 30 | 51.3 |
| dac | 3 | 35.5 |
| carry | 30 | 17.7 |
| stability | 9 | 13.3 |
| settle | 6 | 12.4 |
| trim | 3 | 7.6 |
| noise, buffer_op, fullscale, comparator, ladder, startup | 18 | 2.9 |
| total | 99 | 140.8 |

Most of the rise since the previous run comes from two benches. The whole-circuit bench went from about 3 to about 12 minutes a corner in the first run that simulated the extracted array, in which each finger of the 44 driver transistors is a device of its own (792 devices instead of 44). Its share of the time has not been measured on the schematic array at this commit. The calibration bench now runs the trim search on transistors, at 1.7 minutes a sample against the architecture's 1.5 minutes.
