# CI step times

The table gives the wall time of each step of `.ci/run`, and of the steps inside `make check`, in a fresh clone of main at commit c6c7e3a, run as CI runs it (CI=true, an empty HOME, no terminal, a read-only copy of shared/ beside the clone) on a machine with 8 cores and nothing else running. It made runs tt-1c96dba48fbc (drawn view) and tt-2c05c673ac49 (layout view) from a cold cache, with the two views side by side. pytest passed 1756 tests with 3 expected failures, the listed misses of signoff/pending, and both signoff configurations ended SIGNOFF OPEN with only the corners ss and ff open, which stand on signoff/pending as not built yet. The total misses the budget of one corner and stands on signoff/pending as `plan:miss:ci-budget`. The last clean-clone run before every table cell was judged at its load quarters, of commit 39c9b81, took 17:41 with a characterisation of 7:45.

| step | wall time (min:s) | budget (min) |
|---|---|---|
| packages | 0:00 | 1.5 with the next two |
| prerequisites (tools, kit, one `signoff extract`) | 0:04 | |
| make check, in all | 20:25 | |
| of which environment | 1:06 | |
| characterisation, both views | 10:40 | 6 |
| compare, the kit's ladder | 0:31 | 2 with the next three |
| time-step study, sample of both views | 3:09 | 1.5 |
| mapping and proofs, both libraries | 0:11 | |
| output capacitance | 0:11 | |
| mismatch study, CI condition | 0:21 | |
| pytest | 2:04 | 3 |
| signoff, both configurations | 2:06 | 2 |
| total | 20:29 | 19 |
