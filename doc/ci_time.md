# CI time

The budget is 120 CPU-minutes for the sign-off with the planted faults, 20 minutes on 8 cores and about an hour on 2.

The final run of the segmented release's work, of commit e90d439 (`.ci/run` in a fresh clone with an empty HOME, on 8 cores, timed with `time`, with nothing else running), took 18.4 minutes of wall time and 129.7 CPU-minutes (128.3 user, 1.4 system), over the 120 CPU-minute budget, which stands open on `signoff/pending`. The array's configuration ended SIGNOFF PASS and the DAC's SIGNOFF OPEN, with only rows on `signoff/pending` missed. Four runs of the same circuits, with the same figures in every row of the DAC's table, took 129.6 (commit 06aa5c7, with a 2 ns cap on the whole-circuit transient's step), 131.0 (5b96f02), 116.5 (676520b) and 129.7 CPU-minutes (e90d439). Only one of the four stayed inside the budget.

A later run of commit 2120291, with the same circuits and benches, on the machine of a later session (`.ci/run` in a fresh clone with an empty HOME, on 8 cores, timed with `time`, with nothing else running), took 43.8 minutes of wall time and 323.9 CPU-minutes (321.9 user, 2.1 system), with the same verdicts. That machine ran the same work about 2.5 times slower. On it the trim bench's runs at ss_n40C_1v62 passed their former 5-minute time-out (trim DAC design note, Failures met and mended).

The checks' seconds, as the run of 5b96f02 printed them:

| Configuration | Check | Seconds (wall) |
|---|---|---|
| ascr2r | lock | 0 |
| ascr2r | spec (every bench at every corner and sample) | 1007 |
| ascr2r | faults (four planted faults) | 46 |
| ladder_array | drc, pex, lvs, spec and its layout fault | 66 together |

The time of each bench below is the sum over its runs of the time from writing the run's first file to its last one, in the same run folder, so it approximates CPU time with one thread a run. Runs that wait for a free core count their wait too, which is why the sum exceeds the measured total.

| Bench | Runs | Minutes, run of 5b96f02 | Run of 676520b | Run of 5054862 |
|---|---|---|---|---|
| dac | 3 | 48.2 | 42.5 | 37.4 |
| calibration | 30 | 36.8 | 31.0 | 27.3 |
| model | 31 | 21.3 | 18.1 | 11.3 |
| carry | 30 | 16.7 | 12.7 | 12.1 |
| trim | 9 | 14.8 | 15.1 | 13.3 |
| settle | 6 | 9.2 | 6.8 | 6.0 |
| stability | 9 | 6.4 | 5.5 | 3.6 |
| tone | 3 | 3.4 | 3.7 | 2.2 |
| comparator_paths | 30 | 2.4 | 2.7 | 2.4 |
| flow | 1 | 1.9 | 2.0 | 1.8 |
| comparator, noise, fullscale, buffer_op, ladder, startup, logic, reset | 21 | 1.2 | 1.3 | 0.9 |

## What the segmented release added

In the run of 5b96f02 the comparator_paths and flow benches, whose circuits did not change, took the same time as in the run of 5054862, so the rise of about 33 CPU-minutes in that run comes from the release itself. The run of 676520b was 14.5 CPU-minutes faster with the same work, and its comparator_paths bench took no less time, so the spread between runs is not the machine's speed alone. The extracted array holds 178 active units, about 190 dummies, 108 transistors and 1005 capacitors (580 of them under 1 fF), against 70 units and 110 transistors before, and every deck of the whole circuit carries it. The model bench's 17 operating points of 600 ns and its 600 ns steps (`doc/notes/model.md`) add about 8 CPU-minutes, and the code predrivers in the stability, noise and buffer_op benches about 3.

Three ways to cut the time were tried, none enough:

| Attempt | Result |
|---|---|
| Whole-circuit transient's step capped at 4 ns instead of 2 ns | 237 s against 274 s of user time at tt_27C_1v80, run side by side, with the same printed samples, so it was kept (commit 5b96f02); in CI the dac bench's sum moved from 49.0 to 48.2 minutes |
| The same cap at 10 ns | 258 s, no gain over 4 ns, because the error control and the code edges set the steps |
| The transient operating point's ramp and settle halved (15 us) in a copy of a carry deck | 14% less time, but the copy's operating points failed, so the figure shows no working gain, and the 30 us of the sign-off configuration was set against draws that failed with less (bench design note) |

The model bench's holds were not shortened, because its own table shows that 300 to 600 ns holds cost the same ngspice time within 20%. What would cut the time is fewer transient operating points in the carry and calibration benches, each of which solves four to seven of them at about 6 s each, by stepping their codes in one transient as the model bench does. That was not done in this release.

## What the buffer work added

The figures of this part come from the run of commit 5054862.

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
