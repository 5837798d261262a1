.. ---------------------------------------------------------------------------
.. twigs.rst: TWIGS datasheet
.. ---------------------------------------------------------------------------

TWIGS datasheet
===============

1 Design
--------

TWIGS characterises drawn sky130 standard cells in ngspice and writes their Liberty
library from a fitted effort model. Each cell is a subcircuit of the kit's primitive
devices at the kit cell's sizes and connections. Every arc is simulated over fan-out and
input transition, reduced to a logical effort g, a parasitic delay p and a light-load
term q for each output edge, and written as Liberty tables from a transition model. The
same headline fit is made on the tables of any Liberty, the kit's by default, and each arc
where the two disagree is reported with a likely cause. The built cells are
sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor3_1,
sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__mux2i_1 and
sky130_fd_sc_hd__buf_1 at corner tt. buf_1 is there because Yosys's ABC maps only onto a
library that holds a buffer.

An arc whose side pins can take more than one non-controlling state (a21oi_1 B1, with
A1 and A2 in any state but both high) is run in every state. Each output edge is tabled
at every point from the state whose delay for that edge is the largest there, together
with that state's own output transition, and the fits, gates, kit comparison and
decomposition reruns use the same values. The transition table therefore does not bound
every state. On mux2i_1 A0 and A1 the state of shorter delay has the longer output
transition, up to 47 % above the table on the drawn view and 55 % on the layout view
(runs tt-1c96dba48fbc and tt-2c05c673ac49, at zero load), so the slew at the mux's output
can be under-read. The run report gives every state's headline terms, its delays at
s_ref and the count of table points where its delay is the largest.

An input whose sense depends on a side input is split into one arc for each sense, and
each is written as a timing group of its own with ``when`` and ``timing_sense``. The
split arcs are given below. A kit library carries no ``when`` on these groups, so
``twigs compare`` matches them by ``timing_sense``.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - when
     - timing_sense
     - side states
   * - xor2_1
     - A
     - !B
     - positive_unate
     - one, through the internal NOR
   * - xor2_1
     - A
     - B
     - negative_unate
     - one
   * - xor2_1
     - B
     - !A
     - positive_unate
     - one, through the internal NOR
   * - xor2_1
     - B
     - A
     - negative_unate
     - one
   * - mux2i_1
     - A0
     - !S
     - negative_unate
     - A1 low and A1 high; the state of larger delay is tabled with its own
       transition, and the other's transition is up to 47 % (drawn) and 55 % (layout)
       above the table
   * - mux2i_1
     - A1
     - S
     - negative_unate
     - A0 low and A0 high; the state of larger delay is tabled with its own
       transition, and the other's transition is up to 47 % (drawn) and 55 % (layout)
       above the table
   * - mux2i_1
     - S
     - !A0&A1
     - negative_unate
     - one
   * - mux2i_1
     - S
     - A0&!A1
     - positive_unate
     - one, through the select inverter

The input capacitance of a pin is measured in every side state of every arc of that
pin, and its rise and fall values are each the largest over those states. The run report
gives the value of each state.

Every cell is characterised on two netlist views. The drawn view is the netlist of
cells/sky130/. The layout view is the kit's own layout of the same cell, extracted by
Magic with the capacitance of every node and no resistance, as ``signoff extract
signoff/twigs_layout.toml CELL`` writes it to BUILD/extracted/CELL.spice. That command is
used because signoff's checks of the layout library simulate exactly that netlist. The
extracted netlist must match the drawn one device for device and connection by
connection, with source and drain areas, perimeters and capacitors allowed, and a failed
extraction stops the run; the drawn netlist never stands in for it. Both views run
through the same decks, grids, fits, gates and Liberty writer, each with its own tau,
model, build folders and report, and each writes its own library.

.. list-table::
   :header-rows: 1

   * - view
     - library
     - signoff configuration
     - kit median limit
     - report
   * - drawn
     - twigs_sky130_fd_sc_hd__tt_025C_1v80
     - signoff/twigs.toml
     - 25 %
     - BUILD/report/CORNER/
   * - layout
     - twigs_sky130_fd_sc_hd__tt_025C_1v80_layout
     - signoff/twigs_layout.toml (``parasitics = "c"``)
     - 10 %
     - BUILD/report/CORNER/layout/

The main job is ``twigs run``, whose flow is twigs/flow.py. It is a straight pipeline, and
every stage reads the files of the one before.

.. list-table::
   :header-rows: 1

   * - stage
     - module
     - result
   * - kit
     - twigs/kit.py, twigs/liberty.py
     - corner record, units and thresholds from the kit Liberty header, model subset
   * - cells
     - twigs/cells.py, twigs/layout.py
     - cell records, drawn netlists checked against the kit's cells, the layout view's
       extracted netlists checked against the drawn ones
   * - decks
     - twigs/decks.py, decks/
     - one deck for each arc, side state and input transition, load stepped by ``alter``
   * - pool
     - twigs/pool.py
     - ngspice runs, one thread each, cached by deck and model digest
   * - measure
     - twigs/measure.py
     - delay, output transition, overshoot voltage and time, input charge, leakage
   * - fit
     - twigs/effort.py
     - tau, g, p and q, the transition model
   * - liberty
     - twigs/libwrite.py
     - tables refined at their inner points, the library in BUILD/lib/CORNER/
   * - compare
     - twigs/compare.py, twigs/findings.py, twigs/histogram.py
     - the kit's tables and the written library against the drawn cells: findings and
       error histograms in BUILD/report/CORNER/
   * - report
     - twigs/report.py
     - BUILD/report/CORNER/: summary, points and a short results page

2 Use
-----

``make`` sets up ``.venv`` and runs the main job on the built cells at tt. ``make check``
runs the main job, the tests and ``signoff run signoff/twigs.toml``. ``twigs --help`` and
``twigs run --help`` list the options below with their defaults, and the known cells and
corners. ``twigs --version`` prints the package version.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--corner``
     - tt
     - corner of kits/sky130A.toml
   * - ``--cells``
     - inv_1,nand2_1,nor3_1,a21oi_1,xor2_1,mux2i_1,buf_1
     - TWIGS cell names; inv_1 is added where it is not named, because it sets tau, and
       the library then holds it too
   * - ``--jobs``
     - cores available
     - parallel ngspice runs, each in its own run folder
   * - ``--max-runs``
     - 5000
     - the largest number of ngspice runs one job may start
   * - ``--build``
     - ``TWIGS_BUILD``, else build/
     - the build folder BUILD, which must be writable

The cache lives in BUILD/cache/ unless ``TWIGS_CACHE`` names another folder. A run ends by
printing the path of the Liberty it wrote. On a terminal each stage shows a progress bar.
Elsewhere, as in CI logs, each stage prints its count of ngspice runs and cache hits, and a
line as a quarter, a half and three quarters of its runs are done.

Each process makes its own worker folders under BUILD/run/ and removes them at the end, so
two runs in one checkout never share a folder. A deck's output is parsed and checked before
its cache entry is written under a temporary name and renamed. A cache entry that cannot be
read, or whose lines do not parse, is reported once by its path and run again. The cache
key is the SHA-256 of the deck text with every included file replaced by the digest of its
own content, together with the ngspice version line and the start-up file, so the key holds
no path.

SIGINT and SIGTERM stop a run with exit status 130. Queued decks are cancelled and the
running ngspice processes are killed, so the cache holds whole entries only.

The run identifier in the written Liberty and the results page is the corner and the first
12 hexadecimal digits of a digest of the run's inputs: the cache keys of every deck of the
run, the kit description, the kit Liberty, the package version and the package's own
sources (twigs/*.py, decks/*.sp and the drawn netlists, by path and content), so two
libraries written by different code never share an identifier. The same inputs
therefore give a byte-identical Liberty, and the time of the run is kept in the report's
summary.json only. The tt library of the built cells is committed as
samples/tt/twigs_sky130_fd_sc_hd__tt_025C_1v80.lib by ``make sample``, and signoff's
rebuilt check compares it with every fresh build.

Every deck of a run is kept as BUILD/decks/CORNER/STAGE/CELL/DECK.sp, so that any result can
be run again by hand with ``ngspice -b``. DECK holds the arc, side state and input transition
of an arc deck (``A_side0_s0.0100``, and ``A_nB_side0_s0.0100`` for xor2_1 A when !B), the
pin and transition of a C_in deck (``cin_A_s0.0100``, with the arc and side state where the
pin has more than one state, as in ``cin_A0_nS_side1_s0.0100``) or the gmin of a leakage deck, followed by the first 10 hexadecimal digits of the deck's
digest. The digest is taken as for the cache key, without the ngspice version and start-up
file, so a deck keeps its name when the build folder moves, and two decks of a run share a
path only where their content is the same. Each row of BUILD/report/CORNER/points.csv names
its deck in the column ``deck``, as a path inside BUILD. The stage folders are listed below.

.. list-table::
   :header-rows: 1

   * - STAGE
     - decks
   * - effort_grid
     - effort grid, held-out fan-outs and first inner points of every arc and side state
   * - midpoints
     - inner points and table points added while the written tables are refined
   * - kit_grid
     - the drawn cells at the index points of the kit Liberty
   * - library_grid
     - the drawn cells at the index points of the written library, or of the Liberty named to
       ``twigs compare``
   * - input_capacitance
     - C_in of every pin at s_ref
   * - leakage
     - every input state at the kit's gmin and at one tenth of it
   * - time_step/chosen, time_step/reference
     - the time-step study at the chosen step and at one tenth of it

An effort-grid deck of inv_1 at tt is, for example,
``BUILD/decks/tt/effort_grid/inv_1/A_side0_s0.0100_8697e5555a.sp``.

``twigs compare [LIBERTY]`` compares a Liberty with the drawn cells, the kit's library of
the corner when none is named, and takes ``--corner``, ``--cells``, ``--jobs`` and
``--build`` as above. The Liberty is read and checked whole before any deck runs, so a
missing, cut-short or garbled file fails without a simulation. The command exits with
status 1 when an arc could not be compared. With ``--written`` the Liberty is taken as one
that ``twigs run`` wrote from the same cells and from the one view named by ``--view``, so
every arc-edge must agree with that view. Each arc-edge that does not is printed with its
cause and action, and the command exits with status 1. It writes BUILD/report/CORNER/compare/NAME.md with the findings and
the error histogram, NAME.json, NAME.csv with every table entry against its direct run, and
NAME.png. ``twigs run`` makes the same comparison with the kit's library and with the
library it has just written.

``make bench`` runs the main job in a throwaway build and cache folder and prints the
ngspice core-seconds of each stage and of each load class beside
doc/results/bench_baseline.csv, the share of those core-seconds that loading the models and
the cell takes, the time of the same run on the warm cache, the time to read the kit
Liberty and the peak memory. A deck's core-seconds are shared among its load steps by their
time points. No test measures time.

3 Simulation
------------

Each arc deck holds two instances of the cell. One is driven by a straight ramp that
rises and the other by one that falls, both starting after the same lead, so both output
edges come from one transient. Each output has its own load capacitor, and ``alter`` sets
both to the load of each step. Every step's transient stops at the end of its own window,
which follows that step's load. Both ramps are written into the deck text and never change
inside it, because a falling edge after a rising one would have to move with each step's
window, and changing an input edge inside a deck made ngspice stop with "Timestep too
small". The ramp lasts s x derate / (upper - lower threshold), with the thresholds and
derate read from the kit Liberty header. Side inputs are held at their non-controlling
levels, and the bulk pins are tied to the supplies. The values that set each transient are
given in the table below.

.. list-table::
   :header-rows: 1

   * - value
     - setting
   * - simulator options
     - reltol 1e-4, abstol 1e-14, vntol 1e-7, trtol 1, chgtol 1e-18 C
   * - lead before the edge
     - 20 ps
   * - window of a load step
     - 2 x ramp + n x (0.2 ns + 60 ps/fF x the step's load), n the most devices in series
       from the output to a rail (1 for inv_1 and buf_1, 2 for nand2_1, a21oi_1, xor2_1
       and mux2i_1, 3 for nor3_1)
   * - largest time step of a load step
     - 1/10 of the faster output transition expected at that load, within 0.2 ps to
       200 ps: the one measured at the load step before in the same deck, or where larger
       the load's own floor, the ramp up to 24 ps or 1 ps/fF times the load
   * - first time step of each transient
     - ramp / 8, within 0.2 ps to 3 ps, or the largest step where that is smaller; a
       transient that stops short of its window is run once more from 0.2 ps
   * - input ramp
     - written as collinear pieces of at most 25 ps
   * - load-range probes
     - a deck stops after the load step whose slower output transition reaches the
       cell's max_transition
   * - settled output at the end of the window
     - within 1 % of VDD of the far rail, else the run fails
   * - overshoot floor
     - 1 uV beyond the starting rail; below it there is no overshoot

The settling time grows with the stack because a stack of n devices of one width drives
about 1/n of one. nor3_1 A at 0.02 ns and about h = 0.5 stopped at 1.778 V, short of its
1.782 V settling level, in the window of a single device.

The step follows the output edges because a fixed ceiling made the heaviest loads the cost
of the whole run: a load-range probe of nor3_1 A at 1.50 ns and 388 fF rises in 12 ns over
a window of 75 ns, 25,000 steps at 3 ps. With the step a share of the faster edge, every
load step takes about the same number of time points. The overshoot of a heavy load peaks
while the input still moves, and its return through the rail moved by up to 4 ps with a
step of 200 ps on a plain ramp. The simulator takes a time point at every corner of a PWL
source, so the ramp written in pieces of 25 ps keeps it resolved (0.1 ps at the same step).
The first step of each transient stays at the ramp's own share, because a first step of
4.2 ps on a 16.7 ps ramp made ngspice stop with "Timestep too small" at the ramp's start
(the layout view's mux2i_1 A0 rerun at NMOS +50 mV and PMOS -43.8 mV). The same stop
still comes now and then where a step sequence meets the ramp's start: the drawn a21oi_1 B1
rerun with every PMOS 50 mV stronger stopped there with a first step of 2.08 ps and a
largest step of 2.47 ps, and ran clean with any other pair tried. Such a transient is run
again from the floor step, and a second stop fails the run. C_in decks keep the ramp rule
of the first step as their largest step.

ngspice's default chgtol of 1e-14 C is larger than the few femtocoulombs on a cell's
nodes, so its truncation-error check let the time step grow across fast output edges. With
chgtol at 1e-18 C and trtol at 1 the check follows every edge, and the step ceiling bounds
the flat parts of the run.

The time step was chosen by a convergence study, ``twigs timestep`` (``make timestep``),
on every built cell. Each arc and side state is run at every effort-grid transition with
three loads: zero, a middle load (the larger of 12 x C_in and the last load of the kit's
table index) and the largest load that a load-range probe can reach (512 x C_in). Each
load is run twice in a row in one deck and the second run is judged, because its step
follows the transition of that same load, the coarsest the rule gives there. The C_in deck
of each pin is run as well. Every deck is run once at the chosen step and once with every
step at one tenth of it. The study fails where any delay or output transition moves by
more than 0.05 of the 5 % or 2 ps bound, V_ov by more than 2 mV, t_ov by more than 1 ps or
C_in by more than 0.25 %. The C_in limit mirrors the delay rule.

The committed pages doc/results/timestep.md and timestep_layout.md name their run and a
digest of every input that sets the step: the arc and C_in deck templates, the simulator
options, the constants and functions of the step rule, the kit header's slew thresholds
and derate, the netlist of every studied cell as the view holds it, and the model subset.
``make check`` runs a sample of the study (``twigs timestep --sample PAGE``): for every arc
deck and C_in deck the two end transitions at zero and middle load, and the transition and
load of its worst figure on the committed page, the one nearest its own limit. The largest load, whose
reference decks cost the most, is sampled where a worst figure lies there, and the whole
study covers it at every transition. The sample fails before any
simulation when the checkout's digest differs from the page's, so a stale study fails CI.
Leakage decks solve operating points only and have no time step.

A run fails on a non-zero exit of ngspice, a measurement that ngspice reports as failed, a
missing or garbled value, a non-positive transition, a delay longer than the window or an
output that has not settled. A failed run is never cached, and it stops the stage with the
deck path and the first error line. The decks of the time-step study are checked in the
same way.

Input capacitance is the charge drawn from the input source over each whole edge divided
by VDD, at s_ref, with four copies of the same pin as load.

Leakage is VDD times the supply current at the operating point of every input state, with
the inputs held at the rails. The operating point is solved at the gmin of the kit
description for the view (1e-16 S for the drawn and 1e-18 S for the layout view on
sky130A), because at ngspice's default of 1e-12 S the conductances that the simulator adds
across the junctions carry more current than the devices. The layout view needs the
smaller value. In a study of its three cells at 1e-16 to 1e-20 S, nand2_1 !A&!B moved
1.77 % between 1e-16 and 1e-17 S, and from 1e-18 S on no state moved more than 0.013 %
against one tenth of the gmin. Every
state is solved again at one tenth of that gmin, and the run fails where the two differ by
more than 1 %. A state whose output lies more than 1 % of VDD from the cell's logic level,
or whose supply current is not drawn from VDD, also fails the run. The results page of each
corner gives every state at both gmin values, with the kit's Liberty value beside it for
reference.

4 Grids and fits
----------------

The points simulated for every arc are listed below. Held-out points are never used by a
fit.

.. list-table::
   :header-rows: 1

   * - set
     - transitions (ns)
     - electrical effort h
   * - effort grid
     - 0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.50
     - 0, 0.5, 1, 2, 4, 6, 8, 12, then 18, 27, 40.5 and so on by half each step, and the
       arc's top (below)
   * - load probes
     - every effort-grid transition
     - 16, 24, 32, 48, 64, 96, 128, then 192, 256, 384 and 512 where no crossing was found
   * - held-out fan-outs
     - every effort-grid transition
     - 3, 5, 7, 9, 10, 11, and the middle of every interval above 12
   * - held-out inner points
     - the middle of every transition interval of the written table
     - a quarter, a half and three quarters of every load interval of the written table
   * - kit grid
     - the kit table's index_1
     - the kit table's index_2, as absolute loads

tau is the mean of the inverter's rise and fall slopes of delay against h at s_ref
(0.01 ns) on h = 1 to 12. Each arc and edge is fitted at s_ref with
t_p / tau = g h + p + q / (h + 1) on h = 1, 2, 4, 6, 8, 12, and the form must predict
every held-out fan-out within 0.05 tau. On the kit's tt tables of all six cells it held
every one of the 34 arc-edges within 0.048 tau. On the built cells it holds every
arc-edge within 0.0208 tau on the drawn view (xor2_1 B when !A, rise) and 0.0210 tau on
the layout view (xor2_1 B when !A, fall), in runs tt-1c96dba48fbc and tt-2c05c673ac49
(Results at corner tt, section 1).

Each arc's load range runs from zero to its top, the load where its slowest output
transition (both edges, every side state and grid transition) reaches the kit's
max_transition of the cell's input pins (1.50 ns on sky130_fd_sc_hd). The crossing is read
linearly between the two load probes around it. Above h = 12 the table's fan-outs grow by
half each step and stop short of the top by at least a fifth of it, and the top itself is
the last one. The headline form stays fitted on FO1 to FO12; its distance from the direct
runs at h = 24, 48 and the top is reported as a figure.

Each table is written from one of two models of delay or output transition at any s and
h. The compact form joins the step-input logical-effort line t0 = tau (g h + p) to the
slow-ramp limit of the alpha-power law, with t1 = tau (g h + p1) the time constant the
output sees while the input still moves:

.. list-table::
   :header-rows: 1

   * - quantity
     - form
     - coefficients
   * - delay
     - (t0 + K s) [1 + (K s / (c t1))^m]^(-(1 - beta)/m) - a s, beta fixed at 0.57
     - g, p, p1, a, K, c, m (7)
   * - output transition
     - [t0^m + ((b s)^beta t1^(1 - beta))^m]^(1/m) + c s, m fixed at 8
     - g, p, p1, b, beta, c (6)
   * - delay of a two-stage arc (buf_1)
     - the delay form at sqrt(s0^2 + s^2), plus k1 s
     - the seven, s0 and k1 (9)

For a fast input the delay tends to t0 + (K - a) s. a is the share of the ramp that is
subtracted because the output switches before the input has finished. s0 is the input
transition below which the output stage of a two-stage arc sees a fixed internal edge, and
k1 the input stage's own delay per unit of input transition. The forms are fitted by least
squares in the error figure (SciPy's least_squares, from a fixed list of starting points,
so the fit is reproducible) on the table's fan-outs at every grid transition, from zero
load to the top. They and the fixed values are named in the kit description's [forms],
chosen by measurement on the points of runs tt-e7694fdab395 (drawn) and tt-591a48433c4a
(layout), fitted on the 8 x 8 effort grid and judged at every other point, the kit's
included: with beta fixed the worst figure over the single-stage arcs was 0.65 against
0.87 free, and with m fixed 0.56 against 0.60.

The spline model is the fallback. At each effort-grid transition the quantity is
a + b h + c sqrt(h + 1/2) + d / (h + 1) + e log(h + 1), fitted by weighted least squares on
the table's fan-outs, and the five coefficients follow a cubic spline in log s between grid
transitions, 40 coefficients in all. A table is written from the compact form where the
form meets 5 % or 2 ps at every held-out fan-out and every held-out inner point of the final
table and, for delay, its headline g and p at s_ref stay within 0.05 of the runs', which
the self-consistency gate holds the written library to; otherwise from the spline. The
goal of at most 8 coefficients for each table stands on signoff/pending, one row for each
view, until every table meets it. The logarithm came with the
load range to the top: with four terms fitted on the points of run tt-be2d0bfd4f45,
inv_1's rising transition at the top was 1.18 times the bound away from its run.

5 Written library
-----------------

The library carries the kit header's units and thresholds and the corner's operating
conditions. Each arc's tables start on the effort grid in transition and on its table
fan-outs, from zero to its top, times the C_in of its own pin in load. Every cell of a
table is judged at three inner points, in the middle of its transition interval and at a
quarter, a half and three quarters of its load interval, because at slow inputs delay can
rise steeply at light load and flatten within one load interval, and the chord of such a
curve misses most well short of the interval's centre. Where the table, read bilinearly,
misses the direct run at an inner point by more than 5 % or 2 ps while the model meets the
bound there, the cell's worst such point of each table gets a point on the axis where a
straight chord misses the model more, and the new intervals get their own inner points,
for up to four rounds. max_transition is 1.50 ns and max_capacitance is the
smallest top load over the cell's arcs, which the results page sets beside the kit's. A cell with any arc that misses at a held-out
point is left out of the library and stands on signoff/pending with its worst error.

6 Comparison with a library
---------------------------

The headline form of section 4 is fitted on a library's delay tables at s_ref, which must
be the tables' first transition index, at h = 1, 2, 4, 6, 8 and 12 times the library's pin
capacitance (the mean of rise_capacitance and fall_capacitance). Between load indices a
table is read linearly, as OpenSTA reads it, and no table is extrapolated. An arc whose
delay tables end before FO12 of its own pin (or start above FO1) is fitted on the fit
fan-outs inside them, on both sides, where at least four remain, and its finding names the
fan-outs used in the column "fit h". With fewer, the arc is reported as not compared with
its tables' load range, every other arc is still compared, and the command exits with
status 1. Loads within 1e-5 of the top of the index are read at its end, because a written
library prints pin capacitance to six digits. tau of the library is measured on its inverter as in
section 4. The library's split arcs are matched by ``when`` where its timing groups carry
one, and by ``timing_sense`` otherwise.

The point comparison simulates the view's cells at every index point of the library's
tables, so no table is read between its transition indices. Where an arc has more than one
side state, each point and edge takes the state with the largest delay. The error of a
table entry is (x - r) / max(|r|, 2 ps), with r the direct run.

A finding is written for every arc and output edge against each view. It holds both
headline fits, the gaps in g and p (library minus view) in the view's tau and in each
side's own tau, the slopes of delay against load in ps/fF and their ratio k, the ratio of
input capacitances and the median error of the delay and transition tables of that edge at
index points of 0.28 ns and up. An arc-edge agrees only if g and p agree within 0.05 and
that median is at most 5 %.

Every arc with an edge that does not agree is decomposed by reruns of the view at s_ref
over the fit fan-outs, through the pool and cache like every other deck. Every PMOS
threshold of the cell is moved (``delvto``, the parameter named in the kit description's
[threshold] entry) until the rising slope meets the library's within 1 %, and then every
NMOS threshold until the falling slope does, by secant steps from a first step of 50 mV, in
at most 8 reruns of the arc together, and never past 0.5 V either way, where the search
stops and says so. The arcs of one comparison are decomposed side by side, one rerun of
each at a time on the pool's workers. A shift is given as the change of the threshold's
magnitude, so a positive shift is a weaker device. At the matched shifts, the output
capacitance dC = (library delay - rerun delay) / library slope is taken at every fit
fan-out whose load lies inside the library's table. A search that does not meet 1 % leaves
the arc's shifts and dC absent, says so in the finding and is counted in the report.

An arc whose rise and fall are exchanged (rule 1) is not decomposed, because its search
would move one kind of device toward the other edge's slope. On nor3_1 with its tables
exchanged, the search shifted every PMOS threshold by -1.55 V, where the falling output no
longer settled and the comparison stopped.

Every cause below that matches is given, in this order, each with a one-line action. Rules
1 and 2 stand alone.

.. list-table::
   :header-rows: 1

   * - order
     - cause
     - rule
   * - 1
     - rise and fall exchanged
     - crossing the edges brings both fits at least three times closer, and the straight
       gap exceeds 0.1 in g or p
   * - 2
     - uniform speed difference
     - the gaps exceed 0.05 in the view's tau and fall below 0.05 in each side's own tau
   * - 3
     - input capacitance
     - \|C_in ratio - 1\| x g exceeds 0.05, the change in g that a wrong pin capacitance
       alone makes
   * - 4
     - drive strength
     - k is more than 5 % from 1; the finding names the pull-up or pull-down and its
       threshold shift in mV
   * - 5
     - output parasitics
     - the largest \|dC\| x library slope over the fit fan-outs exceeds 0.05 tau; the
       finding gives the dC range
   * - 6
     - transition handling
     - at the library's index points of 0.28 ns and up, the median error of its delay and
       transition against the view rerun at the matched shifts of both kinds, with the
       edge's dC (the middle of its range) added to the load, exceeds 5 %; where a load
       plus dC is negative, the rerun is at the load and the library is read at the load
       minus dC, linearly in load and inside its table; where the search found no match,
       the view as it is, and the cause says so; or there is no slow point
   * - 7
     - unexplained
     - none of the above

``twigs compare`` makes the comparison against both views and places every arc-edge on the
netlist ladder. An arc-edge that agrees with the layout view agrees with its own layout,
and its gap to the drawn view is given as dC. One that agrees with the drawn view alone
agrees with a netlist without parasitics, which is itself a finding. One that agrees with
neither takes its causes from the view that leaves the smaller output capacitance once
the drive is matched: the largest \|dC\| x library slope over both edges of the arc at the
fit fan-outs, each view in its own tau (a tie goes to the layout view). Where the two views
lie within 0.05 tau of each other, the causes on both are given. A view whose threshold
search found no match is passed over and the ladder says so; where no view's search found
one, the causes are taken against the nearer view in g and p. Rules 1 and 2 are tried on
both views. A drive change alone, matched by the reruns, therefore no longer fires rule 6,
which the view as it is did for every drive change of more than about 5 %. The ladder is written to BUILD/report/CORNER/compare/NAME_ladder.md
and .json, and the results page gives it for the kit's library with a few sentences made
from its figures.

A cell or arc that the library lacks is reported as missing, and the other arcs are
compared. The report also holds three error histograms, each as a PNG in
BUILD/report/CORNER/ and as a table of bins in the results page: the library against the
drawn cells at its index points, the effort model at the held-out fan-outs, and the written
tables, read bilinearly, at the held-out inner points.

7 Gates
-------

The gates that each run applies are listed below; signoff's own checks are described by
``signoff help models``.

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - where
   * - g and p: the form at each held-out fan-out, s_ref
     - 0.05 in t_p / tau
     - ``twigs run`` fails
   * - transition model at the held-out fan-outs, every grid transition
     - 5 % or 2 ps
     - cell left out and listed
   * - written tables and model at every held-out inner point
     - 5 % or 2 ps
     - cell left out and listed
   * - written tables at every point of their own index, each a direct run
     - 5 % or 2 ps
     - compact form back to the spline, else cell left out and listed
   * - model subset against the whole model library
     - 1e-6 relative
     - tests/test_kit.py
   * - leakage at the kit's gmin against one tenth of it
     - 1 % in every state
     - ``twigs run`` fails
   * - ``twigs compare`` of the written library against the runs it came from
     - every arc-edge agrees
     - ``twigs run`` fails
   * - short kit tables: every kit arc compared
     - at least four fit fan-outs inside its tables
     - ``twigs run`` fails
   * - every mapped design proved equal to its source
     - no counterexample, a decided proof
     - ``twigs map`` fails
   * - hand estimate of the output capacitance that the layout adds to inv_1
     - 25 % in every held state and edge
     - ``twigs outcap`` fails
   * - time step against one tenth of it, both views
     - 0.05 of the 5 % or 2 ps bound, 2 mV, 1 ps, 0.25 % of C_in
     - ``twigs timestep`` fails
   * - mismatch replay against its Monte Carlo run, every delay
     - 1e-4 relative
     - ``twigs mismatch`` fails
   * - measured input transition of a mismatch condition against its label
     - 5 %
     - ``twigs mismatch`` fails

The gates are tested with planted faults. Each is a patch in tests/faults/ whose first
lines say that it is a deliberate test bug, applied to a copy of the project, never to the
product. The faults are listed below.

.. list-table::
   :header-rows: 1

   * - patch
     - planted bug
     - must fail
   * - leakage_gmin.patch
     - drawn view's leakage runs at a gmin of 1e-9 S
     - the leakage gate of ``twigs run`` (tests/test_leakage.py)
   * - nor3_rise_fall.patch
     - the Liberty writer exchanges the rise and fall tables of nor3_1
     - signoff's arcs check, and ``twigs compare --written``, which must give rule 1 on
       nor3_1 (two ``[[fault]]`` entries of signoff/twigs.toml)

The patched ``twigs run`` writes its library and then exits with status 1 at its
self-consistency gate. signoff counts a build that fails as no catch, so the build of both
nor3_1 entries accepts that exit only where the library was written during the build.

8 Mismatch study
----------------

``twigs mismatch`` studies the correlation of propagation delay and overshoot under the
kit's mismatch, after Sections III and IV of "Statistical Strategies to Capture
Correlation Between Overshooting Effect and Propagation Delay Time in Nano-CMOS
Inverters". The drawn inv_1 is driven by a straight ramp and loaded by h drawn inv_1
gates, and one transient gives both output edges. The Monte Carlo set runs the model
section tt_mm once for each seed from 1 to 100 (``.option seed=N``), and every run prints
the measured input transition and the threshold shift (``delvto``) of every device of the
deck. The replay set runs the nominal models with each sample's own shifts applied by
``alter``, and must give every delay within 1e-4 relative of its Monte Carlo run. The
resampled set draws each device's shift from a normal distribution with that device's
mean and standard deviation over the 100 samples, with NumPy seed 1. The shifts are
printed to 17 digits, the whole of a double. With ngspice's usual six digits the replay
missed the 1e-4 gate on some samples at FO1 and at 1.60 V, because a change in the last
digit of a threshold moved the simulator's time steps. ngspice reads a shift back up to
one unit in the last place off, and at the characterisation's reltol of 1e-4 that alone
put one FO1 delay 2.2e-4 off, so the study's decks are solved at a reltol of 1e-6, with
ngspice's default trtol of 7 (at trtol 1 the FO4 deck stopped with "Timestep too small" at
the ramp). The threshold-only sets run ten samples to a deck.

For every set, condition and output edge the report gives the correlation of t_p and
V_ov with its 95 % interval from Fisher's z, the mean and standard deviation of t_p and
V_ov with their intervals, the correlation of t_p and t_ov and the mean and standard
deviation of t_ov / t_p. Each threshold-only set is compared with the Monte Carlo set as
the difference of Fisher z values, with standard error sqrt(2/97) at 100 samples; where
its 95 % interval holds zero the report says that no difference was resolved and gives
the smallest difference the samples could resolve. Scatter plots of t_p against V_ov and
histograms of the Monte Carlo t_p and t_ov / t_p are written beside the report, with the
bins as text in it.

The conditions are given below. CI runs FO4 at 0.01 ns and 1.80 V; ``twigs mismatch
--all`` (``make mismatch MISMATCH=--all``) runs every one. doc/results/mismatch.md is the
page of a build that ran both.

.. list-table::
   :header-rows: 1

   * - set
     - conditions
   * - fan-out
     - FO1, FO4, FO8, FO12 at 0.01 ns and 1.80 V
   * - input transition
     - 0.01, 0.05, 0.10 ns at FO4 and 1.80 V
   * - supply
     - 1.60, 1.80, 1.95 V at FO4 and 0.01 ns

9 Timing of the mapped designs
==============================

``twigs map`` times every mapped design with OpenSTA once all of them map and prove equal
to their sources (sta/paths.tcl). OpenSTA reads the view's written library and the mapped
netlist with no wires. Every input is driven by a straight ramp of 0.04 ns, and of
0.32 ns in a second run, and every output is loaded by the input pin of one inv_1, with
its rise and fall capacitance from the same library. OpenSTA reports the ten slowest
paths with the arrival, slew and load at every pin, writes the SDF of the design and
reads it back. The step fails on any warning or error, on a cell that does not link, on
an arc left without annotation, and on a path whose stage delays, slews or arrivals move
by more than the SDF's rounding after the read-back. The mapping page gives the slowest
path of each design at both transitions.

Each arc split by ``when`` carries the same condition as ``sdf_cond``. Without it,
OpenSTA writes the two arcs of one pin pair as one IOPATH and, on reading the SDF back,
gives both the delay of the last. On the library of run tt-87b7ea71520c, written before
``sdf_cond``, that moved the slowest path of adder4 from 645.60 ps to 652.17 ps.

parity4 drives its output through a buf_1 placed by name, because ABC never places one.
A design that places by name a built cell that the library lacks is mapped from the
logic of the cell's function, which twigs map writes to models.v beside the design.

The comparison of OpenSTA's paths with ngspice on the drawn cells (architecture 15) is
not part of this release and stands on signoff/pending.
