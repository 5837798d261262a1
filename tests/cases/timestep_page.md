<!-- time-step page for the page parser tests, written once by committed_page() in tests/test_timestep.py from made-up figures; not a study result -->
# Time-step study, drawn view

run: tt-0123456789ab
digest: d9e17bb9a96ed39eef33bd4c4c0f08c5297f9063d243b249dd1814bb7c379d49
points: 12

Every arc deck of the study steps its zero, middle and largest load twice in a row and is judged on the second of each pair, whose time step follows that load's own output transition. The digest covers every input that sets the time step: the arc and C_in deck templates, the simulator options, the step rule's constants, the netlists of the studied cells on this view and the model subset. CI runs a sample of this study and fails where the checkout's digest differs.

## Worst over the transitions

The rows below come from run tt-0123456789ab. Each gives the worst value over the 3 effort-grid transitions, and the transition in ns where it lies, of a point at the chosen time step against a run at 1/10 of that step. The middle load is the larger of the largest table fan-out times C_in and the last load of the kit's table index, and the largest load is the last load-range probe times C_in.

| cell | arc | side | load | delay figure | transition figure | V_ov difference (mV) | t_ov difference (ps) | C_in difference (%) |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | none | zero | 0.0070 at 1.5 | 0.0035 at 1.5 | 0.070 at 1.5 | 0.014 at 1.5 | - |
| inv_1 | A | none | middle | 0.0080 at 1.5 | 0.0040 at 1.5 | 0.080 at 1.5 | 0.016 at 1.5 | - |
| inv_1 | A | none | largest | 0.0090 at 1.5 | 0.0045 at 1.5 | 0.090 at 1.5 | - | - |
| inv_1 | A | none | 4 pins | - | - | - | - | 0.0030 at 1.5 |

## Every point

The rows below come from run tt-0123456789ab. Each point at the chosen time step is compared with a run at 1/10 of that step, and the step is the one the chosen run took at that load. The delay and transition figures are |x - r| / max(0.05 |r|, 2 ps), and every column gives the larger value of the two edges.

| cell | arc | side | transition (ns) | load | load (fF) | step (ps) | delay figure | transition figure | V_ov difference (mV) | t_ov difference (ps) | C_in difference (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | none | 0.01 | zero | 0.00 | 2.4 | 0.0010 | 0.0005 | 0.010 | 0.002 | - |
| inv_1 | A | none | 0.01 | middle | 24.00 | 12.5 | 0.0020 | 0.0010 | 0.020 | 0.004 | - |
| inv_1 | A | none | 0.01 | largest | 1024.00 | 200 | 0.0030 | 0.0015 | 0.030 | - | - |
| inv_1 | A | none | 0.01 | 4 pins | - | 1.25 | - | - | - | - | 0.0010 |
| inv_1 | A | none | 0.32 | zero | 0.00 | 2.4 | 0.0040 | 0.0020 | 0.040 | 0.008 | - |
| inv_1 | A | none | 0.32 | middle | 24.00 | 12.5 | 0.0050 | 0.0025 | 0.050 | 0.010 | - |
| inv_1 | A | none | 0.32 | largest | 1024.00 | 200 | 0.0060 | 0.0030 | 0.060 | - | - |
| inv_1 | A | none | 0.32 | 4 pins | - | 1.25 | - | - | - | - | 0.0020 |
| inv_1 | A | none | 1.5 | zero | 0.00 | 2.4 | 0.0070 | 0.0035 | 0.070 | 0.014 | - |
| inv_1 | A | none | 1.5 | middle | 24.00 | 12.5 | 0.0080 | 0.0040 | 0.080 | 0.016 | - |
| inv_1 | A | none | 1.5 | largest | 1024.00 | 200 | 0.0090 | 0.0045 | 0.090 | - | - |
| inv_1 | A | none | 1.5 | 4 pins | - | 1.25 | - | - | - | - | 0.0030 |
