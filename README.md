<!--
  ----------------------------------------------------------------------------
  README.md: TWIGS overview, set-up and requirements
  ----------------------------------------------------------------------------
-->

# TWIGS

TWIGS is a command-line tool for timing sign-off of sky130 standard cells. It simulates every timing arc of a small set of cells in ngspice over fan-out and input transition, reduces each arc to a logical effort g and a parasitic delay p, and writes a Liberty library from its fitted model. Every cell is characterised on two netlist views: the drawn netlist of cells/sky130/, and the kit's own layout extracted by Magic with the capacitance of every node (`signoff extract`). Each view gets its own fits, gates and library. `twigs compare` fits the same terms on the tables of a Liberty, the kit's by default, against both views, places every arc-edge on the view where its gap closes, and splits the gap of the others into a threshold shift of the pull-up or pull-down (in mV, found by reruns) and an output capacitance (in fF), with every likely cause. `twigs map` maps the small designs of designs/ onto the written cells with Yosys's ABC, proves each mapped netlist equal to its design, and times it with OpenSTA, whose SDF must read back to the same paths. `twigs mismatch` studies delay against overshoot of the drawn inv_1 under the kit's Monte Carlo mismatch and two threshold-only sets. The built cells are inv_1, nand2_1, nor3_1, a21oi_1, xor2_1, mux2i_1 and buf_1 of sky130_fd_sc_hd; the rest of the plan stands on signoff/pending.

## 1 Set-up

Both commands are run from the repository's root. The first call creates the virtual environment `.venv` and installs the package into it.

| command | action |
|---|---|
| `make` | runs the main job (`twigs run`) on the default cells at corner tt on both views: characterisation, the two Liberty files, and the comparison with the kit's tables |
| `make check` | runs the main job and its own gates, the ladder of the kit's library, a sample of the time-step study against its committed pages, the mapping check with its OpenSTA timing, the output-capacitance check, the mismatch study at its CI condition, the pytest suite and `signoff run` on signoff/twigs.toml and signoff/twigs_layout.toml, writes the results page, then prints signoff/pending |

The number of parallel simulations defaults to the cores available and is set with `JOBS=N`. `make` runs the two netlist views side by side, each with that many workers, while `twigs run --view both` runs them one after the other. `VIEW=drawn` or `VIEW=layout` (`twigs run --view`) runs one netlist view instead of both. The drawn view writes build/lib/tt/twigs_sky130_fd_sc_hd__tt_025C_1v80.lib and the layout view the same name with `_layout`, each judged by its own signoff configuration. CI runs `.ci/run`, which checks the tools and the kit before it calls `make check`. Results are written to build/, which is not committed; `TWIGS_BUILD` or `twigs run --build DIR` names another folder, and `TWIGS_CACHE` another cache. `make sample` copies the written tt Liberty files of both views to samples/, `make timestep` runs the whole convergence study of the simulation time step on both views (its pages, copied to doc/results/ by `make doc`, carry a digest of the inputs that set the step, and `make timestep-sample` fails where the checkout's differs), `make map` maps designs/ onto both written libraries, `make outcap` measures the output capacitance that the layout adds against a hand estimate, `make mismatch` runs the mismatch study at FO4, 0.01 ns and 1.80 V (`MISMATCH=--all` runs every condition), `make results` writes the results page of both views with signoff's kit median (these five are part of `make check`), `make doc` copies the result pages to doc/results/, and `make bench` prints the ngspice core-seconds of a cold run by stage and by load class, its model-load share, the warm-cache rerun time, the time to read the kit Liberty and the peak memory. The findings against the kit are in build/report/tt/compare/sky130_fd_sc_hd__tt_025C_1v80_ladder.md for both views, with each view's own page in build/report/tt/compare/ (drawn) and build/report/tt/layout/compare/ (layout).

## 2 Requirements

The tools below must be on the PATH, and the kit must be installed under `$PDK_ROOT`.

| requirement | use |
|---|---|
| ngspice 45 | every simulation, run as `ngspice -b` |
| OpenSTA (`sta`) | times the mapped designs and writes and reads back their SDF (`make map`, sta/paths.tcl); used by `signoff` to read the written Liberty |
| Yosys | maps designs/ onto the written cells and proves each mapping (`make map`); used by `signoff` to read the written Liberty |
| Magic | extracts the kit's layouts for the layout view, run by `signoff extract` |
| GNU time (`/usr/bin/time`) | measures ngspice's peak memory in `make bench` |
| sky130A in `$PDK_ROOT` | device models, kit cells and kit Liberty tables |
| Python 3.11 | the package and its tests |
| patch | applies the deliberate-bug patches of tests/faults/ in the tests |
| `signoff` | sign-off tool of the project |

`signoff` judges each written Liberty against its own ngspice runs and the kit's tables, and the verdict is its last line. `signoff extract signoff/twigs_layout.toml CELL` is also the extractor of the layout view, because signoff's checks of the layout library simulate exactly that netlist. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed on signoff/pending. CI accepts PASS or OPEN from both configurations and prints signoff/pending. `.ci/run` checks that magic is on the PATH and that `signoff extract` extracts one cell before it calls `make check`.

## 3 Repository layout

The repository is laid out by stage of the flow.

| path | contents |
|---|---|
| twigs/ | the Python package: flow.py runs the stages, one module for each stage, cli.py for the command line, layout.py for the extraction of the layout view, compare.py, findings.py, ladder.py and histogram.py for `twigs compare`, mapping.py and sta.py for `twigs map`, timestep.py for the time-step study, outcap.py for the output capacitance of the layout, mismatch.py and statistics.py for `twigs mismatch`, bench.py for `make bench` |
| kits/sky130A.toml | kit description: model library, corners, device names, kit Liberty files, cell names, the leakage gmin of each view |
| cells/sky130/ | drawn netlists, one SPICE subcircuit for each cell |
| decks/ | ngspice deck templates |
| designs/, synth/ | small Verilog designs, and the Yosys scripts that map them onto the written cells and prove each mapped netlist equal to its design |
| sta/ | the OpenSTA script that times a mapped design and writes and reads back its SDF |
| signoff/ | twigs.toml (drawn view) and twigs_layout.toml (layout view), the locked limits files, and pending |
| tests/ | pytest tests, with inputs in cases/ and deliberate-bug patches in faults/ |
| doc/ | the datasheet twigs.rst, design_review.rst and results/ |
| samples/ | the generated tt Liberty files of the built cells on both views, which signoff compares with each build |
| Makefile, pyproject.toml, .ci/run | set-up, main job, tests and CI |
