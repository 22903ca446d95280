# CI time

The budget is 120 CPU-minutes for the sign-off with the planted faults, 20 minutes on 8 cores and about an hour on 2.

The run of commit 00d4e13 (`.ci/run` in a fresh clone with an empty HOME, on 8 cores, timed with `time`, with nothing else running) took 13.3 minutes of wall time and 94.1 CPU-minutes (92.9 user, 1.2 system), inside the budget. Both configurations ended SIGNOFF PASS. An earlier run of commit 540a1a5, with the same netlists, took 18.6 minutes and 100.2 CPU-minutes while a mismatch sweep of four simulations ran beside it. The first release's runs took 63 to 79 CPU-minutes.

The checks' seconds, as the run printed them:

| Configuration | Check | Seconds (wall) |
|---|---|---|
| ascr2r | lock | 0 |
| ascr2r | spec (every bench at every corner and sample) | 723 |
| ascr2r | faults (four planted faults) | 30 |
| ladder_array | drc, pex, lvs, spec and its layout fault | 69 together |

The time of each bench below is the sum over its runs of the time from writing the run's first file to its last one, in the same run folder, so it approximates CPU time with one thread a run.

| Bench | Runs | Minutes |
|---|---|---|
| dac | 3 | 36.5 |
| calibration | 30 | 29.2 |
| trim | 9 | 12.1 |
| carry | 30 | 11.0 |
| model | 31 | 9.0 |
| settle | 6 | 6.2 |
| stability | 9 | 5.3 |
| comparator_paths | 30 | 2.4 |
| flow | 1 | 1.7 |
| comparator, noise, fullscale, buffer_op, ladder, startup, logic, reset | 21 | 0.9 |

## What the calibration work added

| Addition | Runs | Minutes |
|---|---|---|
| comparator_paths bench (row comparator_path_difference) | 30 | 2.4 |
| Trim samples (rows trim_span_mismatch at ss and trim_step_mismatch at ff) | 6 more than the 3 without mismatch | about 8 (12.1 for 9 runs) |

Together they take about 10.4 CPU-minutes, inside the 15 allowed. The measured total rose by more than that against the first release's 76 and 79 CPU-minutes on an idle machine. The per-bench sums of the same benches also rose (dac from 28.4 to 36.5 and calibration from 21.1 to 29.2 minutes), and the cause of that rise was not measured: the new comparator and trim DAC add devices to every deck of the whole circuit, and the earlier figures came from runs on another day.
