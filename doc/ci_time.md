# CI time

The budget is 120 CPU-minutes for the sign-off with the planted faults, 20 minutes on 8 cores and about an hour on 2.

The last run, of commit 7844ff0 (the same netlists and figures as 5054862, with the model bench's code tidied), took 16.0 minutes and 112.2 CPU-minutes (110.9 user, 1.3 system), and ended as below. A run of the same commit just before it took 17.7 minutes and 125.1 CPU-minutes with identical figures, every bench about 30% slower than in the run of 5054862, and nothing else was running, so the machine's own speed varies by that much between runs. The per-bench table below is from the run of 5054862.

The run of commit 5054862 (`.ci/run` in a fresh clone with an empty HOME, on 8 cores, timed with `time`, with nothing else running) took 13.8 minutes of wall time and 98.0 CPU-minutes (96.8 user, 1.2 system), inside the budget. The array's configuration ended SIGNOFF PASS and the DAC's SIGNOFF OPEN, with only rows on `signoff/pending` missed. An earlier run of commit e8dcdc9, whose buffer had weaker bleeds on its slew boost, took 14.5 minutes and 105.4 CPU-minutes. The 7 CPU-minutes between the two runs were not traced, and the per-bench sums of that run (dac 40.0, calibration 34.1, model 14.3 minutes) were higher throughout. The run of commit 00d4e13, before the buffer work, took 13.3 minutes and 94.1 CPU-minutes.

The checks' seconds, as the run printed them:

| Configuration | Check | Seconds (wall) |
|---|---|---|
| ascr2r | lock | 0 |
| ascr2r | spec (every bench at every corner and sample) | 741 |
| ascr2r | faults (four planted faults) | 38 |
| ladder_array | drc, pex, lvs, spec and its layout fault | 78 together |

The time of each bench below is the sum over its runs of the time from writing the run's first file to its last one, in the same run folder, so it approximates CPU time with one thread a run. Runs that wait for a free core count their wait too, which is why the sum exceeds the measured total.

| Bench | Runs | Minutes | Run of 00d4e13 |
|---|---|---|---|
| dac | 3 | 37.4 | 36.5 |
| calibration | 30 | 27.3 | 29.2 |
| trim | 9 | 13.3 | 12.1 |
| carry | 30 | 12.1 | 11.0 |
| model | 31 | 11.3 | 9.0 |
| settle | 6 | 6.0 | 6.2 |
| stability | 9 | 3.6 | 5.3 |
| comparator_paths | 30 | 2.4 | 2.4 |
| tone | 3 | 2.2 | |
| flow | 1 | 1.8 | 1.7 |
| comparator, noise, fullscale, buffer_op, ladder, startup, logic, reset | 21 | 0.9 | 0.9 |

## What the buffer work added

| Addition | Runs | Minutes |
|---|---|---|
| tone bench (rows tone_sfdr and tone_model_agreement) | 3 | 2.2 |
| Full-scale steps in the model bench's deck, with a breakpoint every 1 ns after each edge | 31 | about 2.3 (11.3 against 9.0) |
| Rows slew_rate and output_noise_project | none, they read the settle and noise benches | 0 |

Together the additions take about 4.5 CPU-minutes, and the measured total rose by 3.9 CPU-minutes against the run of 00d4e13, inside the 20 allowed. The buffer's new devices (the slew boost and the sink references) add to every deck of the whole circuit, and the per-bench sums moved by -1.9 to +1.2 minutes elsewhere, within what two runs on different days show.

## What the calibration work added

| Addition | Runs | Minutes |
|---|---|---|
| comparator_paths bench (row comparator_path_difference) | 30 | 2.4 |
| Trim samples (rows trim_span_mismatch at ss and trim_step_mismatch at ff) | 6 more than the 3 without mismatch | about 8 (12.1 for 9 runs) |

Together they take about 10.4 CPU-minutes, inside the 15 allowed. The measured total rose by more than that against the first release's 76 and 79 CPU-minutes on an idle machine. The per-bench sums of the same benches also rose (dac from 28.4 to 36.5 and calibration from 21.1 to 29.2 minutes), and the cause of that rise was not measured: the new comparator and trim DAC add devices to every deck of the whole circuit, and the earlier figures came from runs on another day.
