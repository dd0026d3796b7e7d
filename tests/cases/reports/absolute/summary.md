<!-- summary.md: a report whose run table names an absolute build folder, written for the tests -->
# wiretrip summary

## 1. Runs

| Run | Step | Command | Commit | Start (UTC) | Workers | Wall (s) | CPU (s) |
|---:|---|---|---|---|---:|---:|---:|
| 1 | characterisation | `python3 -m wiretrip --build build char --tasks (the cell-corners) -j 6` | c8c86df | 2026-12-23T20:42:57+00:00 | 6 | 7126 | 42151 |
| 2 | paths | `python3 -m wiretrip --build /tmp/build paths -j 6` | 24dac95 | 2026-12-24T01:34:18+00:00 | 6 | 486 | 2798 |
