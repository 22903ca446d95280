# CI time

The budget is 120 CPU-minutes for `signoff run` with the planted faults, 20 minutes on 8 cores and about an hour on 2.

The run that made the README's table (`.ci/run` in a fresh clone of commit a82d693 on 8 cores) took these times, read from `build/signoff/ascr2r/report.json`:

| Check | Seconds (wall) |
|---|---|
| lock | 0 |
| spec (every bench at every corner and sample) | 319 |
| faults (two planted faults, full_scale and startup_current at three corners each) | 4 |

The spec check ran its benches in parallel. An earlier `signoff run` of the same benches, timed with `time` on 8 cores, used 25.9 CPU-minutes in 5.1 minutes of wall time, so about 13 minutes are expected on 2 cores. The whole-circuit bench (dac) is the longest single run, about 3 minutes at each corner, and the trim bench about 50 seconds.

The model, the calibration search, the logic bench and the flow are not built yet, so their time is not counted here. The flow is planned at up to 10 minutes.
