# Simulation window and time step

## 1 Design

Every load step of an arc deck runs one transient, and that transient ends with the step's own window: the lead time, the input ramp and the settling time of the step's load. Both output edges come from the same step. The deck holds two instances of the cell, one driven by a rising input ramp and one by a falling ramp, and each output has its own load capacitor. Both ramps are written into the deck text and start at the same lead time, so the input edge never changes inside a deck, as TWIGS architecture, Section 5.2 requires. At each step `alter` sets both load capacitors to the step's load, and edge 1 (input rises) is measured on the first instance and edge 2 (input falls) on the second.

The input capacitance deck keeps one instance, with the input rising and then falling. Its window is taken from a load of four pins of up to 5 fF each (20 fF), and the settle check at the end of each edge fails the run if that window is too short. The leakage deck runs `.op` only, so it has no window and no time step.

The time step follows the rule below. All transients of a deck share the largest time step of its input ramp, and the options are written into every arc, input capacitance and leakage deck.

| setting | value |
|---|---|
| largest time step | ramp / 8, held within 0.2 ps and 20 ps (2.08 ps at 0.01 ns, 20 ps from 0.096 ns up) |
| trtol | 1 |
| chgtol | 1e-18 C |
| stop time of a load step | lead 20 ps + 2 × ramp + 0.2 ns + 60 ps per fF of the step's load |

ngspice's default chgtol of 1e-14 C is larger than the few femtocoulombs on a cell's nodes, so its truncation-error check let the time step grow across fast output edges, and only the step ceiling held the error. With chgtol at 1e-18 C and trtol at 1 the check follows every edge, and the ceiling bounds the flat parts of the run.

## 2 Convergence study

Each deck kind is run at the chosen step and at one tenth of it, with the same options, for every built cell, arc and side state. `twigs timestep` runs the study, and `make check` runs it on every built cell. The points are every effort-grid transition, 0.01 to 1.50 ns, and the lightest and heaviest load the arc gets in a run: zero load, and the larger of 12 × C_in and the largest load of the kit's table index. The limits are given in the table below. The C_in limit mirrors the delay rule, 0.05 of the 5 % bound. A point where the overshoot is present in one run and absent in the other is a miss unless the two V_ov are within 2 mV.

| quantity | largest difference to the run at one tenth of the step |
|---|---|
| delay, output transition | 0.05 of the 5 % or 2 ps bound, that is \|x − r\| / max(0.05 \|r\|, 2 ps) ≤ 0.05 |
| V_ov | 2 mV |
| t_ov | 1 ps |
| C_in, rise and fall | 0.25 % |

The rows below come from run tt-ae30b15e0388. Each gives the worst value over the 8 effort-grid transitions, and the transition in ns where it lies, of a point at the chosen time step against a run at 1/10 of that step. The heaviest load is the larger of the largest table fan-out times C_in and the last load of the kit's table index.

| cell | arc | side | load | delay figure | transition figure | V_ov difference (mV) | t_ov difference (ps) | C_in difference (%) |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | none | zero | 0.0110 at 0.64 | 0.0360 at 0.64 | 0.780 at 0.02 | 0.132 at 1.5 | - |
| inv_1 | A | none | heaviest | 0.0005 at 1.5 | 0.0037 at 0.64 | 0.020 at 0.32 | 0.470 at 1.5 | - |
| inv_1 | A | none | 4 pins | - | - | - | - | 0.0281 at 0.32 |
| nand2_1 | A | B | zero | 0.0045 at 0.64 | 0.0405 at 1.5 | 0.320 at 0.01 | 0.160 at 1.5 | - |
| nand2_1 | A | B | heaviest | 0.0003 at 0.64 | 0.0017 at 1.5 | 0.015 at 0.08 | 0.330 at 1.5 | - |
| nand2_1 | B | A | zero | 0.0227 at 0.64 | 0.0340 at 1.5 | 0.230 at 0.16 | 0.134 at 0.64 | - |
| nand2_1 | B | A | heaviest | 0.0010 at 0.32 | 0.0018 at 1.5 | 0.010 at 0.01 | 0.150 at 1.5 | - |
| nand2_1 | A | B | 4 pins | - | - | - | - | 0.0343 at 0.16 |
| nand2_1 | B | A | 4 pins | - | - | - | - | 0.0184 at 1.5 |

## 3 Candidates

The rule was chosen from the candidates below. Each was run through the same study, first at 0.01 and 1.50 ns and then at 14 transitions, the 8 of the effort grid and 6 of their interval midpoints (0.03 to 1.07 ns), with the same loads. The figures are the worst over every point of the wider run where it was made, and over the two transitions otherwise.

| step rule | options | transitions | worst delay | worst transition | worst V_ov (mV) | worst t_ov (ps) | worst C_in (%) | result |
|---|---|---|---|---|---|---|---|---|
| ramp / 40, 0.2 to 20 ps (first version) | default | 2 | 0.52 | 0.21 | 0.43 | 0.89 | 0.082 | miss |
| 2 ps | trtol=1 | 2 | 0.025 | 0.065 | 11.7 | 0.10 | 0.32 | miss |
| 5 ps | trtol=1 | 2 | 0.096 | 0.17 | 20.0 | 0.13 | 0.43 | miss |
| ramp / 16, up to 5 ps | trtol=1 | 2 | 0.043 | 0.037 | 5.9 | 0.12 | 0.080 | miss |
| ramp / 10, up to 10 ps | trtol=1 | 2 | 0.17 | 0.050 | 8.8 | 0.33 | 0.36 | miss |
| ramp / 32, up to 5 ps | trtol=1 | 2 | 0.043 | 0.0092 | 1.4 | 0.12 | 0.013 | pass |
| ramp / 24, up to 5 ps | trtol=1 | 14 | 0.12 | 0.38 | 11.7 | 0.48 | 0.28 | miss |
| ramp / 40, up to 5 ps | default | 14 | 0.084 | 0.29 | 8.2 | 0.41 | 0.18 | miss |
| ramp / 24, up to 20 ps | trtol=7 chgtol=1e-18 | 14 | 0.10 | 0.26 | 2.6 | 1.25 | 0.13 | miss |
| ramp / 8, up to 20 ps | trtol=2 chgtol=1e-18 | 14 | 0.040 | 0.096 | 0.58 | 0.90 | 0.061 | miss |
| ramp / 8, up to 20 ps | trtol=1 chgtol=1e-17 | 14 | 0.028 | 0.052 | 1.6 | 1.06 | 0.066 | miss |
| 10 ps | trtol=1 chgtol=1e-18 | 14 | 0.022 | 0.060 | 0.38 | 0.54 | 0.015 | miss |
| ramp / 8, up to 20 ps (chosen) | trtol=1 chgtol=1e-18 | 14 | 0.024 | 0.041 | 0.78 | 0.47 | 0.034 | pass |
| ramp / 4, up to 20 ps | trtol=1 chgtol=1e-18 | 14 | 0.024 | 0.041 | 0.29 | 0.47 | 0.034 | pass |
| ramp, up to 20 ps | trtol=1 chgtol=1e-18 | 14 | 0.024 | 0.041 | 0.55 | 0.47 | 0.034 | pass |
| ramp, up to 50 ps | trtol=1 chgtol=1e-19 | 14 | 0.021 | 0.041 | 0.35 | 0.47 | 0.0078 | pass |

The passing rules differ little in accuracy or cost, because the truncation-error check, not the ceiling, sets most time steps: a cold characterisation took 15.5 s with the chosen rule, 16.7 s with the ramp up to 20 ps and 15.6 s with the ramp up to 50 ps. The chosen rule also keeps eight steps on every input ramp below 0.1 ns, so the fastest edges do not rest on the truncation-error check alone. Against a reference that also lowers chgtol to 1e-20 C, the chosen rule stays within the limits at all 14 transitions (worst delay 0.022, transition 0.041, V_ov 0.72 mV, t_ov 0.48 ps, C_in 0.033 %).

Note that the study at 0.01 and 1.50 ns alone did not find the misses of the rules with ngspice's default chgtol. Two of the rules that passed it missed at the transitions between, from 0.02 to 1.07 ns and worst at 0.08 and 0.12 ns with zero load, where the output edge is fast and the ceiling is already reached. The study therefore runs at every effort-grid transition.

## 4 Effect on the characterisation

The two-instance deck was compared with the rise-then-fall deck of the first version over the 1,656 points of a full characterisation, both at the chosen rule (runs tt-23a3a9dc7823 and tt-28e3f7b90625). The worst differences were 0.074 of the bound in delay (inv_1 A fall at 1.50 ns, h = 0.5), 0.090 in transition (nand2_1 B rise at 0.32 ns, h = 0), 0.90 mV in V_ov and 0.64 ps in t_ov. Six of the worst points were run again at one tenth of the step, where the two decks agree within 0.004 in delay, 0.008 in transition, 0.09 mV and 0.05 ps. The rise-then-fall deck alone moves by 0.064 in delay at the first point between the chosen step and one tenth of it, so the difference comes from the time step, not from the two instances.

Against run tt-51c2a2909a09 of the first version, run tt-23a3a9dc7823 of the new decks and rule moves delays by up to 0.53 of the bound (nand2_1 B fall at 1.50 ns, h = 0), transitions by up to 1.04 (inv_1 A fall at 0.56 ns, h = 0.0625, 48.93 ps against 51.60 ps), V_ov by up to 9.3 mV (nand2_1 B fall at 0.32 ns, h = 0) and t_ov by up to 3.4 ps. These are corrections of the first version. At the three worst points a run at one tenth of the step with chgtol at 1e-20 C gives −39.20 ps, 48.89 ps and 52.67 mV, against −39.24 ps, 48.93 ps and 52.52 mV at the chosen rule and −38.17 ps, 51.60 ps and 43.27 mV in the first version. tau stays at 10.860 ps, and every gate is met.

A cold characterisation of inv_1 and nand2_1 with four workers took 37.2 s in run tt-51c2a2909a09 and 14.7 s in run tt-23a3a9dc7823 (110 and 44 CPU seconds).

## 5 ngspice time

The table below is the output of `make bench` (8 workers) on run tt-23a3a9dc7823, against the baseline in doc/results/bench_baseline.csv, which the same command wrote on run tt-51c2a2909a09 with the decks and time step of the first version. Each figure is the user and system time of the group's ngspice processes, summed over a cold run.

| group | runs | core-seconds | baseline runs | baseline core-seconds | ratio |
|---|---|---|---|---|---|
| input capacitance | 3 | 1.55 | 3 | 4.06 | 2.61 |
| inv_1 A | 41 | 13.16 | 41 | 36.72 | 2.79 |
| leakage | 4 | 0.57 | 4 | 0.88 | 1.56 |
| nand2_1 A | 38 | 15.88 | 38 | 41.63 | 2.62 |
| nand2_1 B | 31 | 13.28 | 35 | 39.76 | 2.99 |
| all | 117 | 44.45 | 121 | 123.05 | 2.77 |

Leakage decks have no time step. Their time is mostly the loading of the models, and it varied between two bench runs of the first version (0.73 and 0.88 core-seconds). nand2_1 B needed four fewer refinement runs with the new decks.
