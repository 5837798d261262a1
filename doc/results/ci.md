# CI step times

The table gives the wall time of each step of `.ci/run`, and of the steps inside `make check`, in a fresh clone of main at commit 95ee063, run as CI runs it (CI=true, an empty HOME, no terminal) on a machine with 8 cores. It made runs tt-2dd8d6576bca (drawn view) and tt-0d11eda26145 (layout view) from a cold cache. pytest passed 1188 tests with 2 expected failures, the listed misses of signoff/pending.

| step | wall time (min:s) |
|---|---|
| packages | 0:00 |
| prerequisites (tools, kit, one `signoff extract`) | 0:05 |
| make check, in all | 15:47 |
| of which environment | 1:14 |
| characterisation, both views | 3:21 |
| compare, the kit's ladder | 0:15 |
| time-step study, both views | 1:33 |
| mapping and proofs, both libraries | 0:05 |
| output capacitance | 0:13 |
| pytest | 8:51 |
| signoff, both configurations | 0:11 |
| total | 15:52 |
