.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and what covers each
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before any design work, and eleven findings changed it. The
table below gives each finding with its failing case, severity, fix and the test or
run that covers it. A row whose test belongs to a later step names that step, and the
step stands on signoff/pending under its ``plan:`` key.

1 Findings
----------

The findings are numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A line refitted on the held-out fan-outs shifts p by up to 0.46 tau, because delay
       bends at light load.
     - serious
     - Headline form with a light-load term q / (h + 1); g and p are held by the form's
       prediction at each held-out fan-out within 0.05 tau; the refit is reported only.
     - ``tests/test_effort.py::test_kit_hold`` on all 34 kit arc-edges, read linearly
       between load indices: none misses, the worst is 0.048 tau (xor2_1 A, positive
       unate, rising), and ``test_form_misses_fewer_than_line`` (the straight line misses
       12 of 34 on this reading); the hold gate of ``twigs run`` on every arc and edge.
   * - R2
     - The 5 % or 2 ps bound is spent once by the model and again by interpolation, and
       nothing is checked between transitions.
     - serious
     - Held-out midpoints on both axes, the last interval included; points are added to
       the table until it meets the bound there.
     - The midpoint refinement gate of ``twigs run``, which reads the written tables
       bilinearly at every held-out midpoint against a direct run (5 % or 2 ps) and leaves
       out and lists any cell still missing it, with its unit tests in
       ``tests/test_libwrite.py`` (midpoints, refinement, bound edges). The ``arcs`` items of
       signoff simulate delay and slew directly at one grid point and one point between
       grid points of every table, and passed 34 of 34 on the library of run
       tt-20261219T2208Z-24c1572e.
   * - R3
     - A range narrowed to where the model holds hides the miss of nor3_1 C at 1.50 ns.
     - serious
     - The transition range is fixed at 0.01 to 1.50 ns; a cell with a miss anywhere is
       left out and listed with its worst error.
     - ``tests/test_libwrite.py::test_miss_at_last_transition``.
   * - R4
     - One load axis per cell leaves swept loads of other pins outside the table.
     - serious
     - Each arc's tables carry their own load index, h x C_in of that pin.
     - ``tests/test_libwrite.py::test_index_outside_sweep`` and ``test_read_back``;
       ``tests/test_compare.py::test_library_from_the_same_runs_agrees``; the
       self-consistency gate of ``twigs run``, which compares the clean written library
       with the runs it came from in every CI run and fails unless every arc-edge agrees
       (``tests/test_compare.py::test_self_consistency_at_the_slow_median`` and
       ``test_self_consistency_fails_on_missing_arc_or_nothing``).
   * - R5
     - Reading the kit's tables between transition indices puts the kit 2 to 3 % low and
       invents a transition cause.
     - moderate
     - The headline kit fit reads the kit at its first transition only; the point
       comparison simulates the drawn cells at the kit's own index points.
     - ``tests/test_compare.py::test_library_from_the_same_runs_agrees`` on a library
       written on a kit-style transition index from made-up cells whose delay is concave
       in transition: every arc agrees, so nothing is read between transition indices;
       ``test_first_transition_must_be_s_ref`` and ``test_kit_point_read_by_hand`` (one
       kit point read from the kit's text and interpolated by hand against the reader).
   * - R6
     - A second kit's start-up files and compiled models change results without changing
       the cache key.
     - serious for SG13G2
     - The kit description holds grid, s_ref, supplies, model loading and varied
       parameters; the cache key covers start-up text and every loaded file.
     - ``tests/test_pool.py::test_changed_include_misses_cache``; the SG13G2 part belongs
       to plan step 10 (``plan:10:sg13g2``).
   * - R7
     - Negative delays at slow inputs make the overshoot ratio and relative errors blow up.
     - moderate
     - Negative delays are valid; the ratio needs t_p of at least 2 ps; every error has a
       2 ps floor.
     - ``tests/test_measure.py`` at t_p = -8.5, +0.3 and +16.5 ps; the ff run of inv_1
       belongs to plan step 7 (``plan:7:corners``).
   * - R8
     - An inverter chain turns three source transitions into one.
     - moderate
     - The device is driven by the ramp; its measured input transition is printed and
       checked within 5 %.
     - ``tests/test_mismatch.py::test_input_transition_against_its_label`` (4 % passes, 6 %
       fails, in both directions) and ``test_condition_off_its_label_fails`` (a deck whose
       ramp is 6 % long fails and one 4 % long passes); the check runs on every sample of
       ``twigs mismatch`` in CI.
   * - R9
     - With 100 samples the rule "interval contains the Monte Carlo value" fails by chance.
     - serious
     - Report the difference of Fisher z values with its interval, never "preserved".
     - ``tests/test_statistics.py``: a pair at 0.8 and 0.4 is flagged in both orders; the
       test of 1000 independent pairs at 0.8 flags 58, more than the 50 allowed, because a
       two-sided 95 % rule flags 5 % of such pairs on average. It stays in as a listed miss
       (``plan:miss:mismatch-dz-pairs``).
   * - R10
     - CI time undercounted.
     - minor
     - Budget recounted.
     - The step times that ``.ci/run`` prints at its end.
   * - R11
     - Stepping the input edge with ``alterparam`` and ``reset`` stops ngspice with
       "Timestep too small" on a21oi_1 B1 at 0.132 ns and 13.8 fF.
     - serious
     - One deck per arc and input transition, the edge written into the deck, the load
       stepped with ``alter``.
     - ``tests/test_decks.py::test_r11_point_completes`` (the kit's a21oi_1 netlist, all
       three B1 side states) and ``test_arc_deck_writes_edge_and_alters_load``;
       ``tests/test_pool.py::test_failed_deck`` (a failed run is never cached and stops
       its stage).

2 Cases from the second review
------------------------------

A second reading of the plan gave three more cases. Each was checked with the shortest
run that shows it, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - case
     - failing case
     - status
     - fix
     - covered by
   * - S1
     - Tables that start at FO1 leave OpenSTA to extrapolate to light loads and to an
       unloaded output. Probed on the library written from FO1: nand2_1 B falling at
       1.50 ns and zero load read -7.1 ps against -38.1 ps simulated, 15.5 times the bound.
     - fixed
     - Every table starts at zero load; h = 0 and 0.5 are simulated at every effort-grid
       transition and fitted with the rest, and the first intervals get midpoints under
       the same bound.
     - ``table_fanouts`` in kits/sky130A.toml and
       ``tests/test_results.py::test_tables_start_at_zero_load``. The midpoint refinement
       gate of ``twigs run`` checks the first load intervals like every other (5 % or
       2 ps, a cell still missing is left out and listed), with its unit tests in
       ``tests/test_libwrite.py``. The ``arcs`` items of signoff simulate delay and slew
       directly at one grid point and one point between grid points of every table, and
       passed 34 of 34 on the library of run tt-20261219T2208Z-24c1572e.
   * - S2
     - An arc that is right at s_ref but wrong at slow inputs would be reported as
       agreeing, because rule 6 needs agreeing headline fits and so is never reached.
     - fixed
     - An arc agrees only if g and p agree within 0.05 and the median error at kit-grid
       points of 0.28 ns or more is at most 5 %; otherwise the rules apply.
     - ``tests/test_compare.py::test_slow_inputs_off_is_not_agreeing`` (a library right
       at s_ref and 20 % off from 0.28 ns up gets rule 6 on every arc-edge) and
       ``tests/test_findings.py::test_case_s2_equal_fits_wrong_at_slow_inputs``.
   * - S3
     - A drawn cell with its stacked inputs exchanged passed the netlist test, which
       compared only device kinds, sizes and count.
     - fixed
     - The drawn netlist must match the kit's cell connection by connection: ports by
       name, internal nets and source and drain order free.
     - ``tests/test_cells.py`` (nand2_1 with A and B exchanged in the NMOS stack, the
       kit's own nor3_1 with A and C exchanged in the PMOS stack, and the drawn a21oi_1
       with A1 and A2 exchanged in its NMOS stack, all fail).

3 Cases from the third review
-----------------------------

The third review ran Yosys on the written library and read the side states of the cells
still to come. T2 and T6 stopped ABC and are fixed with the first mapped design. T1 and T4
are fixed with nor3_1, a21oi_1, xor2_1 and mux2i_1.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - case
     - failing case
     - status
     - fix
     - covered by
   * - T1
     - One side state tabled for both edges. On mux2i_1 A0 (S low) at 0.1 ns and 10 fF the
       fall is slowest with A1 low and the rise with A1 high, so any one state is 7 to 39 %
       below the slowest state for one edge, which signoff's arcs check compares with.
     - fixed
     - Every side state is run, and each edge is tabled at every point from the state
       slowest for that edge there. The fits, own gates, kit comparison and decomposition
       reruns use the same values, and the run report gives every state's terms.
     - ``tests/test_refine.py`` (unequal states in both orders, a different state for each
       edge, two states that cross between fan-outs, a point missing from one state, a
       missing or garbled delay) and
       ``tests/test_compare.py::test_decomposition_rerun_keeps_the_slowest_state``. In
       run tt-bd78daa5e839 (drawn view), on a21oi_1 B1 A1&!A2 is the slowest state for both
       edges at all 318 table points (rise at s_ref and h = 4: 174.19 ps, against 155.31 ps
       with !A1&A2 and 115.51 ps with !A1&!A2). On mux2i_1 A0 (S low) the rise is slowest
       with A1 high and the fall with A1 low at all 286 points (180.93 against 162.92 ps and
       68.72 against 60.93 ps at s_ref and h = 4), and A1 mirrors it. signoff's arcs check
       passed all 184 items of that library.
   * - T4
     - ABC's default script leaves a21oi_1 out of the mapped designs, so no timed path
       would cover it.
     - fixed
     - designs/cla4.v, a carry-lookahead stage, places four a21oi_1 by name. The mapping
       counts the cells placed by name before ABC runs and fails if the netlist holds fewer,
       and the proof reads those cells as their Liberty functions.
     - ``tests/test_mapping.py`` (cla4 maps and proves with carry1 to carry4 as a21oi_1,
       tests/cases/cla4_wrong.v fails the proof, a cell placed by name that is not built
       fails, and on a library without a21oi_1 cla4 maps from a21oi_1's function) and the
       mapping step of every CI run. The test that a written cell lies on a compared path
       comes with the timed paths (plan step 6).
   * - T2
     - ``abc -liberty`` cannot map onto inv_1 and nand2_1 alone ("Library with only 2
       cell classes cannot be used").
     - fixed
     - sky130_fd_sc_hd__buf_1 is drawn and characterised as a seventh cell, with the same
       gates as the others, and is listed in signoff's cells. parity4 drives its output
       through a buf_1 placed by name, so a mapped design holds it.
     - ``tests/test_cells.py`` (buf_1 matches the kit's cell; its output stage driven from
       the input fails); the mapping check ``make map`` in every CI run, which maps
       designs/ onto the written library and fails if any other cell is left;
       ``tests/test_mapping.py::test_library_without_buffer_fails`` (compare4 on inv_1
       and nand2_1 alone).
   * - T6
     - ABC's Liberty reader stops with an assertion when a table's index length differs
       from its template's, and the written library had one two-point template.
     - fixed
     - One ``lu_table_template`` for each table size, and each table names the template
       of its size.
     - ``tests/test_libwrite.py`` (a template for each size, in both orders) and the
       mapping check of every CI run.

4 Repairs of the compare step
-----------------------------

Two cases were found on the landed compare step by running it on ordinary inputs. Both
are fixed where they started and kept as tests.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A legal Liberty whose tables end before FO12 of a pin stopped ``twigs compare``
       with one line and no finding for any arc. The written tt library with the
       capacitance of nand2_1 pin B multiplied by 1.25, its tables left alone, ended with
       "load 0.0302 outside the table index [0.0, 0.0241]".
     - serious
     - No table is extrapolated. An arc is fitted on the fit fan-outs inside its tables, on
       both sides, where at least four remain, and its finding names them; with fewer it
       is reported as not compared with its load range, every other arc is still
       compared, and the command exits with status 1.
     - ``tests/test_compare.py::test_larger_pin_fitted_on_the_fan_outs_inside`` (B fitted
       up to FO8, C_in ratio 1.25), ``test_table_reaching_exactly_fo12_uses_all``,
       ``test_table_at_the_fourth_fit_fan_out`` (1.999 and 2.001 times the pin: four
       fan-outs, then not compared), ``test_own_fit_on_the_same_fan_outs``;
       ``tests/test_cli.py::test_compare_short_tables_of_the_written_library`` on the
       committed tt sample (exit status 0, then 1).
   * - C3
     - ``twigs map`` checked only that ABC left no other cell, so a mapping wrong in
       function passed.
     - serious
     - Yosys proves every mapped netlist equal to its design (synth/equiv.ys: the written
       Liberty read with its cell functions, ``miter -equiv`` and ``sat -prove``); a
       counterexample, an undecided proof or a Yosys error fails.
     - ``tests/test_mapping.py::test_inverted_mapping_fails`` and
       ``test_inverted_mapping_fails_check`` (tests/cases/parity4_inverted.v, one nand2_1
       output inverted), ``test_parity_mapping_proved`` and the damaged-proof cases; the
       mapping check of every CI run.

5 Cases of the layout view
--------------------------

The layout view was probed before it was built, and the case below changed the kit
description.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - At the drawn view's gmin of 1e-16 S the leakage gate fails on the layout view:
       nand2_1 !A&!B moved 1.77 % against a run at one tenth of the gmin in a probe of the
       plan, and 1.771 % in the study that set the new value.
     - moderate
     - The gmin is set for each view in kits/sky130A.toml ([leakage.gmin], 1e-18 S for
       the layout view, where no state of inv_1, nand2_1 or buf_1 moved more than 0.013 %
       against one tenth of it in that study).
     - The leakage gate of ``twigs run`` on each view in every CI run;
       ``tests/test_leakage.py::test_gmin_not_positive`` and ``test_view_without_gmin``
       for the kit entry.
   * - L2
     - The time-step rule of ramp / 8 up to 20 ps, which passed on every
       drawn cell, missed on the layout view: buf_1 at 0.64 ns and zero load gave its
       rising output transition 0.061 of the bound away from a run at one tenth of the
       step, because measurements interpolate linearly between time points on a 30 ps
       edge.
     - moderate
     - The largest time step is ramp / 8 within 0.2 ps to 3 ps on both views. At 4 ps the
       same point still missed (0.06 of the bound).
     - ``twigs timestep --view both`` in every CI run (doc/results/timestep.md and
       timestep_layout.md).

6 Review of the netlist ladder
------------------------------

The review of the ladder gave four cases. Each is built into the decomposition and the
rules of ``twigs compare``, and covered as the table says.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Scaling the own delay by the ratio of slopes also scales the input stage of a
       two-stage arc by the output stage's drive, so buf_1 against its layout gave about
       -2 fF on the falling edge where the extraction adds about 0.4 fF at the output.
     - serious
     - The decomposition reruns the view's netlist with every PMOS and then every NMOS
       threshold shifted until both slopes meet the library's within 1 %, and takes dC
       from the rerun.
     - ``tests/test_ladder.py::test_planted_pfet_on_buf_1`` (a library written from the
       drawn view with every PMOS 60 mV slower: rule 4 with +61 mV and no rule 5 on buf_1);
       on inv_1 the reruns find +60.8 mV and no dC
       (``test_planted_pfet_decomposition_on_inv_1``), but rule 2 stands alone there,
       because the library's tau comes from the same planted inverter
       (``test_planted_pfet_on_inv_1``, a listed miss on signoff/pending);
       ``test_planted_load`` (1 fF at the output of inv_1 and nand2_1: rule 5 with dC of
       0.99 to 1.07 fF and no rule 4).
   * - V2
     - A drawn-view library with rise and fall exchanged agrees with neither view, and
       against the layout view of inv_1 the crossed distance is not a third of the
       straight one, so rule 1 did not fire there.
     - serious
     - Rule 1 is tried on both views and stands alone where either fires; the other causes
       are taken against the nearer view.
     - ``tests/test_ladder.py::test_drawn_library_with_an_exchanged_arc`` (the tt sample
       with inv_1 A exchanged: rule 1 on both edges) and
       ``test_exchange_tried_on_every_view``.
   * - V3
     - The output-parasitics rule sat at the decomposition's own error, so only
       "unexplained" remained on inv_1 A falling against the layout view.
     - moderate
     - Rule 5 fires where the largest \|dC\| x library slope over the fit fan-outs exceeds
       0.05 tau, dC is given as its range, and "unexplained" stands only where no other
       rule matches.
     - ``tests/test_findings.py::test_output_parasitics_at_the_bound`` (0.05 and 0.0501
       tau) and ``test_every_matching_rule_in_order``.
   * - V4
     - A pin capacitance off by a few per cent moves g by g times that, and the 5 % rule on
       the ratio did not fire for dg of -0.069 and -0.052.
     - moderate
     - Rule 3 fires where \|C_in ratio - 1\| x g exceeds 0.05.
     - ``tests/test_findings.py::test_input_capacitance_effect_on_g`` (just inside and just
       past 0.05, in both directions).

7 Cases of the split arcs
-------------------------

The first signoff run on the library with xor2_1 and mux2i_1 found one case that the own
gates had let through. It is fixed in the table refinement and kept as a test.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A table was judged between its index points and at the held-out fan-outs, never
       at its own index points, where it holds the model's value. The compact transition
       form of xor2_1 A when !B, falling, gave 14.9 ps at 0.08 ns and zero load against
       12.67 ps from ngspice, 2.2 ps off, and signoff's arcs check failed on it.
     - serious
     - Every point of a table's final index is run and judged under the same 5 % or 2 ps
       bound. A compact form that misses there goes back to the spline model, and a model
       that still misses leaves its cell out of the library.
     - ``tests/test_refine.py::test_table_point_miss_settles_at_once``,
       ``test_worst_table_point_in_both_orders`` and
       ``test_table_point_left_unsimulated``; ``tests/test_libwrite.py`` (the bound at
       1.99 and 2.01 ps, a missing or garbled run);
       ``tests/test_range.py::test_compact_miss_at_a_table_point_goes_back_to_the_spline``.

8 Review of the timed paths, the split arcs and the CI budget
--------------------------------------------------------------

The fourth review of the plan held five findings, W1 to W5. The two below belong to the
repair of the time step and the CI budget; W1, W2 and W5 come with the timed paths, step 6,
which stands on signoff/pending as ``plan:6:paths``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - W3
     - The time-step study stopped at the table top, so the load-range probes, where a
       step that follows the output edges is coarsest, were never studied; a step of a
       two-thousandth of the window moved t_ov by 1.93 ps on nor3_1 A at 388 fF and
       1.50 ns.
     - serious
     - The step follows the faster output edge, the ramp is written in pieces of 25 ps,
       and the study covers zero, a middle and the largest probe load (512 x C_in) at
       every effort-grid transition, each load above zero judged on the second of two runs.
       CI runs a sample that takes each deck kind's two end transitions and its worst
       point, the figure nearest its limit, from the committed page, and fails on a stale
       digest.
     - ``make timestep``, runs tt-42660d6d1d20 (drawn) and tt-0e10b5a63896 (layout) on
       doc/results/timestep.md and timestep_layout.md (worst t_ov 0.205 and 0.24 ps);
       ``tests/test_decks.py::test_step_follows_the_faster_edge``,
       ``tests/test_timestep.py::test_sample_plan_follows_the_worst_in_both_orders`` and
       ``test_stale_page_fails_before_any_run``.
   * - W4
     - The budget did not add up, and a corner cost more than stated.
     - moderate
     - The budget of one corner is 19 minutes. Characterisation runs both views side by
       side, the decks load only the two devices in use, probes stop past
       max_transition, each comparison decomposes its arcs side by side, and pytest runs
       on every core.
     - The CI step times of the closing run, doc/results/ci.md; ``make bench`` against
       doc/results/bench_baseline.csv.

9 Review of the ladder's choice of view
---------------------------------------

The fifth review of the plan, on the ladder's choice of view, held five findings, X1 to X5;
they are not case X1 of section 7. The planted libraries of X3 are not built yet and stand
on signoff/pending as ``plan:ladder-planted``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A choice by delay sends the kit's library to the drawn view, because its stronger
       pull-up outweighs the layout's near-constant 6 to 9 ps.
     - serious
     - The view is chosen once the drive is matched, by the smaller largest \|dC\| x
       S_lib over both edges of the arc, each view in its own tau.
     - ``tests/test_ladder.py::test_view_that_leaves_less_is_taken`` (both orders, where
       the straight distance points at the other view), ``test_views_within_the_gap_give_both``
       (0.049 and 0.051 tau) and ``test_view_whose_search_failed_is_passed_over``; the
       kit's ladder on doc/results/tt.md, every arc taken against the layout view.
   * - X2
     - A uniformly slower library loses rule 2 on the layout view.
     - serious
     - Rule 2 is tried on both views, as rule 1 is.
     - ``tests/test_ladder.py::test_uniform_speed_tried_on_every_view`` (either view).
   * - X3
     - Planted single changes land on the layout view by delay.
     - serious
     - The choice of X1, and both views where they leave output capacitances within
       0.05 tau of each other.
     - The rule of X1 is built and tested; the planted libraries of the project are not
       built yet (``plan:ladder-planted``).
   * - X4
     - A negative dC makes a negative load in the rule 6 rerun; the kit's mux2i_1 S
       (A0·!A1) falling leaves -1.36 to -1.42 fF against the layout view.
     - serious
     - Where a load plus dC is negative, the rerun is at the load and the library is read
       at the load minus dC, linearly in load and inside its table.
     - ``tests/test_compare.py::test_negative_dc_reads_the_library_back_in_load`` (a hand
       reading) and ``test_negative_dc_past_the_table_leaves_the_point_out``; the kit's
       ladder in CI (``make compare``).
   * - X5
     - The rule 6 reruns had no budget.
     - minor
     - Rule 6 reruns run only where the search matched, at the library's slow index
       points, through the pool and cache. Each view's comparison in ``twigs run`` makes
       them, and ``twigs compare`` takes them from the cache, so CI pays them once per
       view rather than on the chosen view only.
     - The compare step's time in doc/results/ci.md.

10 Findings in the datasheet and the libraries
----------------------------------------------

Later runs of the project found the faults below in its own datasheet and libraries.

.. list-table::
   :header-rows: 1
   :widths: 5 25 9 25 36

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The datasheet called mux2i_1's tabled state the slowest; the other state's
       transition lies up to 55 % above the table.
     - minor
     - The datasheet gives the excess.
     - Runs tt-1c96dba48fbc and tt-2c05c673ac49.
   * - Z2
     - The drawn xor2_1 A (when B) fall table missed the bound by 1.036 a third into
       its first load interval; the centre passed.
     - minor
     - Table cells are also judged at load quarters.
     - ``tests/test_table_cells.py``
