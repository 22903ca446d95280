# CI time

The budget is 120 CPU-minutes for `signoff run` with the planted faults, 20 minutes on 8 cores and about an hour on 2.

In the run that made the README's table, `signoff run signoff/ascr2r.toml` took under a minute in all. Only the start-up bench (three corners) and the Icarus reset test simulate anything yet. Every bench of the analog top stops at once because the trim DAC is missing, so this figure says nothing yet about the budget. The seconds of each check are in `build/signoff/ascr2r/report.json` after a run.
