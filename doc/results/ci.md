# CI step times

The table gives the wall time of each step of `.ci/run`, and of the steps inside `make check`, in a fresh clone of main at commit 62830b3, run as CI runs it (CI=true, an empty HOME, no terminal, a read-only copy of shared/ beside the clone) on a machine with 8 cores and nothing else running. It made runs tt-ebed38ddd00a (drawn view) and tt-a767faaee8b4 (layout view) from a cold cache, with the two views side by side. pytest passed 1742 tests with 3 expected failures, the listed misses of signoff/pending, and both signoff configurations ended SIGNOFF OPEN with only the corners ss and ff open, which stand on signoff/pending as not built yet. Two earlier clean-clone runs of this work took 17:06 (commit 10be6b6) and 18:23 (commit eb13a8c); the characterisation of these later commits holds the reruns of rule 6 at slow inputs.

| step | wall time (min:s) | budget (min) |
|---|---|---|
| packages | 0:01 | 1.5 with the next two |
| prerequisites (tools, kit, one `signoff extract`) | 0:04 | |
| make check, in all | 18:31 | |
| of which environment | 1:03 | |
| characterisation, both views | 8:37 | 6 |
| compare, the kit's ladder | 0:34 | 2 with the next three |
| time-step study, sample of both views | 3:25 | 1.5 |
| mapping and proofs, both libraries | 0:10 | |
| output capacitance | 0:15 | |
| mismatch study, CI condition | 0:28 | |
| pytest | 1:58 | 3 |
| signoff, both configurations | 1:57 | 2 |
| total | 18:36 | 19 |
