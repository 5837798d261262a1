# CI step times

The table gives the wall time of each step of `.ci/run`, and of the steps inside `make check`, in a fresh clone of main at commit 10be6b6, run as CI runs it (CI=true, an empty HOME, no terminal, a read-only copy of shared/ beside the clone) on a machine with 8 cores and nothing else running. It made runs tt-dc4d8862e06e (drawn view) and tt-bf45d78fd5a0 (layout view) from a cold cache, with the two views side by side. pytest passed 1715 tests with 3 expected failures, the listed misses of signoff/pending, and both signoff configurations ended SIGNOFF OPEN with only the corners ss and ff open, which stand on signoff/pending as not built yet.

| step | wall time (min:s) | budget (min) |
|---|---|---|
| packages | 0:00 | 1.5 with the next two |
| prerequisites (tools, kit, one `signoff extract`) | 0:03 | |
| make check, in all | 17:03 | |
| of which environment | 1:05 | |
| characterisation, both views | 7:08 | 6 |
| compare, the kit's ladder | 0:27 | 2 with the next three |
| time-step study, sample of both views | 3:44 | 1.5 |
| mapping and proofs, both libraries | 0:10 | |
| output capacitance | 0:14 | |
| mismatch study, CI condition | 0:24 | |
| pytest | 1:48 | 3 |
| signoff, both configurations | 1:59 | 2 |
| total | 17:06 | 19 |
