Design review of vicorner
=========================

This is the project's one review table. The first part gives each finding of the design review
(the document "vicorner: design review of the architecture", IDs DR-xx) with the test or run
that covers it now, or the step of the plan's section "Order of work" that will. The second part
holds the cases of the second review of the plan, the third the faults found after landing.
Nothing more is claimed than the row says.

Findings of the design review
-----------------------------

The review ranked its findings in its first table as serious faults, except DR-O5 and DR-O6,
which it left unranked. It gave no rank to the corrections made after the first landing (DR-B6,
DR-O7), to the findings of the later review (DR-B7, DR-O8, DR-L6), or to the corrections after
step 4 and the review of those (DR-B8 to DR-B12, DR-O9 to DR-O11), after step 6 (DR-B13, DR-O12
to DR-O13, DR-B14, DR-L7, DR-L8) or to the reviews of the sequential-cell and IO pad plans and
of the fourth-turn changes.

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 40

   * - ID
     - severity
     - failing case
     - covered by
   * - DR-O1
     - serious
     - OpenSTA's default ``write_sdf`` leaves typ empty and Icarus annotates nothing.
     - ``sta/write_sdf.tcl`` runs ``write_sdf -include_typ``. OpenSTA still leaves the typ of
       the header's VOLTAGE and TEMPERATURE empty, which Icarus refuses, so ``vicorner sdf``
       fills it where min equals max. The SDF reader refuses a delay with an empty typ
       (``sdf::read`` tests). ``vicorner gate-level`` (a stage of ``make test``) checks that the
       models' own specparams differ from every SDF value that Icarus annotates by more than
       1 ps, and ``tests/gate_level.rs`` shows that a run without ``$sdf_annotate`` fails and that
       instances left out of the SDF fail at their models' delays.
   * - DR-O2 / DR-L2
     - serious
     - Single-state arcs written with ``when`` give COND-only IOPATHs, which Icarus ignores.
     - Single-state pins get plain arcs (``arcs`` tests ``check_when_sdf_cond_kit_and_plan_spellings``
       and ``kit_strings_match``). ``vicorner check-conditions`` refuses a conditional arc on a
       pin with one state, and ``make test`` runs it on every written library
       (``conditions::tests::single_state_pin_must_be_plain``). The COND stand-in is built
       (``vicorner gate-level``): each instance with COND IOPATHs runs on a copy of its cell
       model whose ``if`` and ``ifnone`` specparams hold the instance's values. Icarus 13 was
       found to apply a plain IOPATH to every path of its pins, ``if`` paths included (a run of
       one sg13g2_xor2_1 model with a plain and two COND IOPATHs took the plain value in both
       states), so the SDF given to Icarus leaves out those pins' IOPATHs.
       ``plan:view:icarus_cond`` lists the simulator's gap.
   * - DR-B1
     - serious
     - Transient count and cost a point over budget.
     - The cost a point: reports "Measurement study" and "Benchmark" (figures there, each with
       its command). The count stands in signoff/pending (``plan:budget:anchors``).
   * - DR-B2
     - serious
     - Faults re-run everything on a cold key, and a 1000 times larger load crashes.
     - In part. The two faults of step 3 (``sdf_cond`` negated on a mux2_1 arc, o21ai_1 sense
       made positive) are ``[[fault]]`` entries that run ``vicorner run --cells`` of one cell at
       process tt on the copied cache; for the ``sdf_cond`` fault that run is the command, as it
       refuses the negated condition itself when it writes the cell models. The temperature in kelvin and the load read as
       fF (``temperature_kelvin``, ``load_milli``) are built by ``vicorner run --cells
       sg13g2_buf_8 --direct typ_1p20V_25C``, which simulates 130 points of one cell at one
       corner with no fit (``tests/direct.rs``). The doubled channel length of XN2 in
       sg13g2_a22oi_1 (``a22oi_long_channel``) is built by ``vicorner run --cells
       sg13g2_a22oi_1 --direct typ_1p20V_25C`` and caught by signoff's arcs check of A1 to Y
       under A2 and not B1 or B2, where Y falls through XN2 alone.
   * - DR-B3
     - serious
     - Grid refinement used the whole 5 % or 2 ps, so fit and measurement error come on top.
     - ``vicorner grid`` refines to 2 % or 0.8 ps (``grid`` tests ``miss_just_past_each_bound``,
       ``refinement_bisects_the_curved_axis_only``, ``interpolation_at_and_between_grid_points``);
       the measurement budget of 0.5 % or 0.2 ps is held by the report "Measurement study";
       signoff's between-points items pass for sg13g2_nand3b_1 and sg13g2_buf_8 at the tt corners
       (``make test``, stage signoff).
   * - DR-L3
     - serious
     - Anchors with different grids, and shard job lists without the midpoints.
     - One grid a cell in spec/grids.toml, made before any anchor run and read by every run and
       shard (``flow::tests::setup_takes_every_grid_from_the_grid_file``,
       ``grid::tests::grid_file_errors_name_the_file``); two shards into one cache write the
       libraries of a single run (``tests/shards.rs``).
   * - DR-B4
     - serious
     - The first issue was too large, and its cells could not pass on the kit grid.
     - The order of work in nine steps; first cells sg13g2_nand3b_1 and sg13g2_buf_8.
   * - DR-B5
     - serious
     - "Few simulations" loses by the plan's own count.
     - In part, and missed as counted. Anchors on subgrids scaled from a parent grid
       (``reconstruct`` tests; the report "Fit study") take one grid and 8 subgrids a process,
       12,504 simulations or 2.29 corner-grids in tt and 15,462 or 2.84 in ss, where per-entry
       forms took 9 grids. The report
       "Simulations used" counts a full grid at every written corner beside them. The whole
       specification still plans 51,216 simulations against the plan's 26,400
       (``tests/simulation_count.rs``, a listed miss, and ``plan:budget:anchors``). The shared
       shape of three functions and the alpha-power law were measured and missed the gate at
       the study corners. The automotive corner matrix (spec/matrix.toml, six temperatures by
       three supplies of ss and of ff) is written by ``vicorner run`` from the same fits, with
       no simulation (``matrix`` tests, ``tests/matrix.rs`` reads each library with OpenSTA and
       Yosys), and the report "Simulations used" counts a full grid at every written corner, the
       matrix included.
   * - DR-L1
     - serious
     - The o21ai_1 A2 to Y delay is negative (-86 ps), and a log fit dropped it.
     - ``measure::tests::delay_and_transition_by_hand`` (a negative delay is measured) and
       ``fit::tests::log_scale_refuses_non_positive_linear_takes_negative``. The entry itself is
       ``tests/worker.rs``, ``o21ai_a2_falls_before_its_input``: the worker measures -86.1 ps at
       the review's point (ff, 1.65 V, -40 C, 2.507 ns, 1 fF). The writer keeps negative delays
       (``liberty::write`` tests).
   * - DR-L4
     - serious
     - A library below every anchor was written without a flag, and no held-out corner lay above
       125 C.
     - ``fit::tests::flags_limits_and_anchor_ranges``; ``vicorner write`` refuses a point
       outside the anchors without ``--extrapolate`` and names the axis, and flags a
       temperature past 125 C (``tests/write_corner.rs``,
       ``flags_at_the_temperature_limits_and_outside_the_anchors``). heldout_ss_1p20V_150C is
       simulated at every grid point in ``vicorner run`` and gated (report "Held-out error").
   * - DR-L5
     - serious
     - The cache key missed model files, included files, and the ngspice and measurement
       versions.
     - ``kit::tests::a_changed_included_file_changes_the_digest``,
       ``kit::tests::simulation_inputs_reach_every_depth``,
       ``cache::tests::every_part_changes_the_key``, ``cache::tests::put_get_and_garbled_entries``.
   * - DR-O5
     - unranked
     - The inversion search stopped at 125 C and reported fit noise.
     - The report "Temperature inversion" (``vicorner inversion``, and ``vicorner run`` at its
       end) searches -40 to 150 C by a 1 C scan and a golden-section search, flags a least above
       125 C as extrapolated, and gives the spread beside the temperature. A row whose spread
       lies below its arc's held-out error (the largest error in % of the arc's delay entries at
       the held-out corners of its process) reads "flat within fit error"
       (``inversion::tests::a_flat_arc_and_a_spread_just_past_the_heldout_error``,
       ``the_least_inside_the_range_in_both_orders_of_the_axis``,
       ``the_least_at_either_end_in_both_orders_of_the_axis``). ``tests/inversion.rs``
       ``the_reported_least_against_a_direct_sweep`` simulates one arc outside the fit error
       with an interior least (tests/cases/inversion/case.toml, sg13g2_nand3b_1 C to Y falling
       at tt, 1.35 V) in 5 C steps through the worker pool. On the anchors of
       ``vicorner run --processes tt,ss`` (ngspice 45, kit inputs digest 9ca0e1f69c08) the delay
       simulated at the reported 57.52 C lay 0.002 % above the sweep's least at 60 C, within the
       bound of 0.5 %. In the report of ``vicorner run`` on the anchors of commit 3061d0d, the
       sg13g2_xor2_1 rows at ss, 1.08 V are fastest at 150 C, except A to X falling under B
       (107.2 C) and as the default arc (126.6 C), and B to X falling under A and as the default
       arc (96.3 C).
   * - DR-O6
     - unranked
     - The kit header's nom_voltage and nom_temperature were copied into another corner.
     - ``liberty::write::tests::order_and_corner_values``.
   * - DR-B6
     - not ranked
     - The plan bounded CI at 100 minutes where the specification allows 60.
     - The plan's Budgets now use 60 minutes on 2 cores. The report "Simulations used" gives
       the whole specification's cold run (processes not built projected) and its CPU time at
       the costs of spec/cost.toml, each with the run that measured it: 57.7 minutes of
       simulation on 2 cores for all three processes (``vicorner run``, ff at ss's cost), of
       which tt and ss, the processes of CI, take 37.3. The report also gives the stage times
       of a ``.ci/run`` pinned to 2 cores (spec/ci-stages.toml). The count stands in
       signoff/pending.
   * - DR-O7
     - not ranked
     - The full-swing charge overstates a real input's load on its driver (buf_8 A, 22.1 %).
     - The written pin capacitance is the charge from the start of the input ramp to its delay
       threshold over the voltage swung, held at 0.76 of the full-swing charge or above
       (``pin_capacitance::WRITTEN``), chosen by ``vicorner study-pin-capacitance`` (report
       "Pin capacitance study"). ``tests/load_by_cell_input.rs`` is a gate in CI: 128 fixed cases
       (two drivers, every input pin of the six cells, fan-outs 1 and 4, two transitions, both
       edges) at typ_1p20V_25C, heldout_tt_1p35V_60C and heldout_ss_1p14V_0C, each OpenSTA
       delay within 10 % of ngspice. The receiver's capacitance times 2 and times 0.5 each
       fail it, and an ideal capacitor of the written value gives the real inputs' delay within
       2 % (second simulation).
   * - DR-B7
     - not ranked
     - The first rewrite of the budget still did not fit, and nothing failed when it was missed.
     - In part. ``count::cold_run`` counts the planned job list (``tests/simulation_count.rs``
       checks it against ``plan_jobs`` and ``plan_samples``), and one grid at
       heldout_ss_1p20V_150C with ten points an arc elsewhere is the held-out set in CI. The
       count gate fails, so it stands as a listed miss (ignored test) with
       ``plan:budget:anchors``, and CI does not fail on it. Full grids and every cell centre at
       the five held-out corners of tt, ss and ff are the study ``vicorner study-heldout``,
       outside CI (report "Held-out study", run on the anchors of commit 3061d0d: 202,260
       entries with the automotive corners' samples, none past 5 % or 2 ps).
   * - DR-O8
     - not ranked
     - A capacitance measure below 0.74 of the full-swing charge passes the project's gate and
       fails signoff.
     - The report "Pin capacitance study" gives each candidate's margin to signoff's factor per
       pin, edge and study corner. The charge to the threshold alone falls below it at 22 of 64
       (worst -6.0 %, sg13g2_a22oi_1 B2 falling at ss 1.08 V 10 C) and the equivalent capacitor
       at 40, so the written measure is held at 0.78 of the full-swing charge or above
       (a margin of 5.3 % against this project's charge); ``differs`` is not used.
       ``pin_capacitance`` tests check the floor just below and just above it. The floor was
       0.76 when the choice was made; ``signoff run signoff/vicorner.toml`` on those libraries
       (commit 9b942ba) passed every capacitance item, but its own charge over the swing came
       out up to 2.2 % above this project's, which left +0.41 % (sg13g2_nand3b_1 C at heldout_ss_1p14V_0C) and +0.52 %
       (sg13g2_a22oi_1 A1 at cold_lowsupply), less than the measurement budget of 0.5 % on the
       charge (DR-O10). At 0.78 the least margin in ``signoff run`` (commit b9ae091) is +1.80 %
       (sg13g2_a22oi_1 A1 at cold_lowsupply). The price is a listed miss: at typ_1p20V_25C an ideal capacitor of
       the written sg13g2_buf_8 A fall capacitance misses the real inputs' delay by +3.63 %
       against the 2 % of the second simulation (``plan:check:pin_capacitance_second_simulation``).
   * - DR-L6
     - not ranked
     - A pin-capacitance method chosen and gated at one corner confirms itself.
     - The choice was made at typ_1p20V_25C and an ss study corner (1.08 V, 10 C, no corner of
       the specification) and committed before the load cases of any held-out corner were run
       (commit "Pin capacitance study and its choice"). The floor was raised from 0.76 to 0.78
       afterwards for signoff's factor (DR-O8), after signoff's capacitance items at the
       held-out corners had been read; the load cases at heldout_tt_1p35V_60C and
       heldout_ss_1p14V_0C had also been run once at 0.76 by then (``cargo test --release --test
       load_by_cell_input`` at commit 9b942ba: worst +5.87 % and +5.38 %; at b9ae091, with
       0.78: +5.87 % and +6.85 %).
       The gate runs at heldout_tt_1p35V_60C and heldout_ss_1p14V_0C besides typ_1p20V_25C. No
       cell misses, so none is left out; the path that runs a left-out cell's cases on its
       unwritten tables is not built.
   * - DR-B8
     - not ranked
     - The refined grids hold 5,450 simulations a corner-grid, so the count gate cannot hold by
       fewer anchors alone.
     - In part, and missed as counted: the count of the cold run against the plan's
       (``tests/simulation_count.rs`` ``the_cold_run_stays_within_the_plans_count``, a listed
       miss) and ``plan:budget:anchors``. Of the levers, the cheaper point is built (DR-B9).
       One parent grid for every process was tried at ff (trials tt_p5_v8_t4 and tt_p8_v8_t4 of
       the report "Fit study", ff's subgrids scaled from tt's parent grid): the first missed the
       gate at 72 study-corner entries, the second the fit budget at 95, so ff keeps a parent
       grid of its own. A grid per arc is not built.
   * - DR-B9
     - not ranked
     - The measurement study varied only step caps and settle windows, and 24 % of points ran
       again to settle.
     - ``vicorner study-measurement`` (report "Measurement study") varies the window, a step
       cap scaled to the expected output edge, ``reltol``, ``trtol``, the method and the order
       of the crossing interpolation, against a single-edge reference at a 0.1 ps step, and
       ranks the candidates by time points. The chosen rule (``worker::WINDOW_RULE``) kept
       every entry of tt and ss within 0.5 % or 0.2 ps and every charge within 0.5 % at 569
       time points a point, where the rule before it took 2,216 and missed 103 entries on
       single edges; 10 of 1,248 transients ran again to settle. With ff's fastest and slowest
       corners added (``vicorner study-measurement --jobs 5``, 934 points) it misses 4 charges, those of sg13g2_buf_8 A at 2.4 pF at
       both ff corners, by 0.90 to 1.03 %, and no candidate meets the budget everywhere;
       ``plan:measure:ff_charge_largest_load`` lists it. Crossing interpolation is
       tested on known curves (``measure`` tests ``crossing_on_a_quadratic_and_a_cubic``,
       ``linear_crossing_error_just_inside_and_just_past_the_budget``). The report "Benchmark"
       (``vicorner bench --jobs 5``, every grid point of the six cells at typ_1p20V_25C) gives
       0.119 CPU-s a point at 445 time points: within the plan's 0.15 CPU-s, short of its goal
       of 0.05, which stays unmet. The time points of CI against their budget are DR-B10.
   * - DR-O11
     - not ranked
     - The second edge of the two-edge bench starts after a window in which inner nodes have not
       settled (up to 7.37 % apart from a run from the DC operating point).
     - Every input edge is a transient of its own from the DC operating point of its starting
       level (``worker::sweep_commands``, ``tests/worker.rs``). The two entries of the finding
       and two entries of the same arcs with the input rising are fixed cases
       (tests/cases/measurement/entries.toml), each checked against a single-edge deck of the
       test's own at a 0.1 ps step within 0.5 % or 0.2 ps
       (``tests/single_edge_entries.rs``). The measurement study's reference is the same
       single-edge bench at a 0.1 ps step.
   * - DR-B10
     - not ranked
     - The anchor row lost its count and fit budget, and no gate counts the time points.
     - The anchor row and the fit budget stand in ``plan:budget:anchors``. ``vicorner run``
       counts the time points of every simulation (kept with each cached point), prints them
       and gives them in the report "Simulations used"; the second budget gate
       (``tests/simulation_count.rs`` ``the_time_points_of_ci_stay_within_the_budget``, with
       ``count`` tests of its bound, the greatest cost and the files it reads) prices them at
       the greatest CPU-s a time point of spec/cost.toml.
   * - DR-B11
     - not ranked
     - A process could join CI with five minutes left for steps 6 to 9.
     - Applied: tt and ss alone take more than 33 minutes of simulation on 2 cores (report
       "Simulations used"), so process ff stays out of CI. ``make test`` characterises the
       Makefile's ``CI_PROCESSES`` (tt and ss), ``make run`` every process, and ff's four corners
       stay in signoff/pending with the figures.
   * - DR-O9
     - not ranked
     - The measurement study's points missed the rule's known weak edges.
     - The study samples the grid corners and the centre of every arc of the six cells at the
       fastest and the slowest anchor of tt and ss (620 points), and keeps four fixed cases:
       the two sg13g2_a22oi_1 entries of DR-O11, sg13g2_nand3b_1 B to Y at ss 1.08 V -40 C
       (0.031 ns ramp, 1 fF) and the sg13g2_o21ai_1 A2 to Y negative delay at ff 1.65 V -40 C.
       A rerun to settle doubles the window and is counted in the report. It was run again
       with ff's fastest and slowest box corners before any ff anchor was simulated (DR-B9).
   * - DR-O10
     - not ranked
     - The measurement budget left out the charge of pin capacitance.
     - The measurement study's budget holds 0.5 % on both charges of every point (the full
       swing and to the delay threshold). The report "Pin capacitance study" gives each
       measure's margin to signoff's factor.
   * - DR-B12
     - not ranked
     - The chosen anchors miss the fit budget at study-corner entries.
     - Listed in ``plan:budget:anchors``. The fit study (``vicorner study``, on the single-edge
       measurement) counts 66 (tt, trial v8_t4) and 31 (ss, trial v8_t4_low8) of 109,160
       entries of each process past 2.5 % or 1 ps. Two entries of tt miss
       5 % or 2 ps as well: sg13g2_a22oi_1 A1 to Y cell_rise at 1.23 V 140 C, 1.263 ns and
       0.001 pF, 5.20 % and 5.04 % (6.5 ps), at a temperature flagged extrapolated. The report
       lists them. The layout with 5 by 5 temperature subgrids (v8_t5, 14,124 simulations a
       process) misses no entry by 5 % or 2 ps and the fit budget at 15 (tt) and 6 (ss); ff's
       anchors take it. The report "Held-out study" (``vicorner study-heldout``, every
       held-out corner of tt, ss and ff at every grid point and cell centre and the automotive
       corners at their sample points and cell centres, on the single-edge measurement and the
       anchors of commit 3061d0d: 202,260 entries, none past 5 % or 2 ps) is the evidence at the
       specification's corners.
   * - DR-B13
     - not ranked
     - Every transient walks its settled tail to the end of the window in capped steps.
     - Built and studied, not chosen. A window rule can end each transient once it has settled
       (``worker``: an operating point of the state the edge settles to, ngspice's ``stop when``
       after the input ramp with the output within a share of the supply of that state, and
       ``resume`` while the related pin or the supply would still carry more than the rule's
       charge or energy). ``tests/worker.rs`` runs an output that settles inside its window
       (``a_settled_output_ends_the_run``), a pin whose charge still flows when the output has
       settled (``a_flowing_input_charge_makes_the_run_go_on``), an output that never settles
       (``an_output_that_never_settles_fails``) and the o21ai_1 negative delay at ff
       (``a_negative_delay_stops_after_the_ramp``); the ``worker`` unit tests check the stop
       share, the stop level, what a run still owes and the bounds. The measurement study
       (``vicorner study-measurement --jobs 6``, report "Measurement study", 934 points against
       a 0.1 ps reference run over ten transitions) ran eight settled-end candidates on the rule
       in use. The settled end alone (``stop_1pct``) takes 353 time points a point against 569,
       and misses 586 charges and 1,112 energies against the rule in use's 8 and 156; with the
       energy scaling and the checks of the pin and the supply (``stop_1pct_energy_charge``)
       it takes 485 and misses 64 charges and 242 energies. No candidate meets the whole
       budget, and every settled-end candidate misses more charges and energies than the rule
       in use, so the study keeps the rule in use. On the study's points the step cap over the input ramp, not the settled tail,
       holds most time points. The fixed cases run as ``ngspice -b`` decks ended every run at
       the worker's time point (the report's table "Stop through the command line"). Process ff
       stays out of CI, and ``plan:budget:ci_minutes`` and ff's rows give the figures.
   * - DR-O12
     - not ranked
     - Leakage taken from VDD alone misses the gate leakage through the inputs.
     - Not built yet (step 9, ``plan:power:tables``).
   * - DR-B14
     - not ranked
     - A settled end has no energy budget.
     - The measurement budget names internal energy (0.5 % or 0.05 fJ), and every point of
       every run keeps the internal energy of each output edge. The reference for it is the
       study's 0.1 ps run over a window fixed before the run (ten transitions of the later
       output edge after its 50 % crossing). A stopping rule's share of the supply shrinks to
       half its energy bound over the load's C V squared. Without that (``stop_1pct``),
       sg13g2_buf_8 rising into 2.4 pF at tt 1.50 V -40 C came out at -5.06 fJ against
       44.28 fJ, the finding's case at another supply and temperature. Every candidate, the rule in use included, misses energies
       of slow input ramps and of slow tails that a weak transistor level leaves on inner
       nodes, which ``plan:measure:energy`` lists with its figures (step 9 must fix the
       window of the energy it writes).
   * - DR-O13
     - not ranked
     - The sg13g2_buf_8 energy hand calculation could not fail.
     - Not built yet (step 9).
   * - DR-L7
     - not ranked
     - A negative min taken by value is set to zero by Icarus under ``-T min``.
     - ``vicorner sdf`` lists every negative value of a merge on stderr and in the report "SDF
       triples" (``sdf::merge::tests::every_order_of_the_files_gives_the_same_triples`` merges a
       negative value by value). ``vicorner gate-level`` runs the SDF triples of
       cold_lowsupply, typ_1p20V_25C and hot_lowsupply with ``iverilog -T min`` and ``-T max``
       and expects zero where a value is negative. ``tests/gate_level.rs``
       ``a_negative_value_lands_at_zero`` plants -12.3 ps on one IOPATH, and the edge lands with
       its input, while expecting the written value fails. ``plan:view:icarus_negative_delay``
       lists the simulator's clamp with what was seen.
   * - DR-L8
     - not ranked
     - Interpolation between bracketing anchors is undefined outside the subgrids.
     - ``vicorner study-scaling`` interpolates only where the four bracketing anchors (or two,
       where the corner shares an axis with an anchor) hold a simulated value at the entry, and
       the report "Prediction against scaling" gives the entries each method covered. The
       k-factors are fitted on the subgrid anchors' simulated values and applied to the
       full-grid anchor. In the report's run (commit 563dec6, every held-out corner's whole grid
       from the cache of `vicorner study-heldout`), bracketing covered 2,048 of tt's 21,800
       entries, 6,144 of ss's 65,400 and 3,128 of ff's 21,800. ``tests/scaling.rs`` checks both
       baselines against hand calculations and that an entry with no bracket is not covered.
   * - DR-O14, DR-L9, DR-O15, DR-B15, DR-O16; DR-O17, DR-O18, DR-O19, DR-B16, DR-L10
     - not ranked
     - The findings of the reviews of the sequential-cell plan (the first five) and of the IO
       pad plan (the other five).
     - Not built yet. The cells stand on signoff/pending as
       ``vicorner:liberty:sg13g2_dfrbpq_1/*/present`` and
       ``vicorner:liberty:sg13g2_dlhq_1/*/present``, the pads as ``plan:later:io_pads``.
   * - DR-B17, DR-L11, DR-L12, DR-B18, DR-O20
     - not ranked
     - The findings of the review of the fourth-turn changes: signoff's time for the sequential
       cells, removal and its proof, the recovery fault, the proof's bound, and leakage states
       that cannot be held.
     - Not built yet. The sequential cells stand on signoff/pending as
       ``vicorner:liberty:sg13g2_dfrbpq_1/*/present`` and
       ``vicorner:liberty:sg13g2_dlhq_1/*/present``, leakage with ``plan:power:tables``, and
       signoff's share of CI's time with ``plan:budget:ci_minutes``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - case
     - finding
     - status
   * - 1
     - Pin capacitance has no check.
     - Fixed. It is fitted over T and V, in the held-out gate (5 %), and the charge is compared
       with ngspice's own integral within 1 % (``tests/worker.rs``). Driver delays into real cell
       inputs are a gate in CI within 10 % (``tests/load_by_cell_input.rs``).
   * - 2
     - Held-out corners chose the fit form.
     - Fixed. ``vicorner study`` chooses on study corners (spec/study.toml). One held-out result
       of a four-anchor first run was read before the study existed.
   * - 3
     - A default IOPATH can overwrite conditional delays in SDF.
     - Held. OpenSTA 3.1.0 writes a pin's IOPATHs in the reverse order of its timing groups,
       so the Liberty writer puts each default arc after its state arcs, and
       ``tests/sdf_order.rs`` checks on the committed library that ``write_sdf`` gives the
       default IOPATH of every sg13g2_mux2_1 pin first. The project's SDF writer moves a
       default IOPATH before its COND IOPATHs (``sdf::write`` tests), and ``vicorner sdf``
       checks each file it writes in file order (``sdf_view`` tests); case 3 below gives the
       detail.
   * - 4
     - The anchor budget.
     - In part, and still listed. tt and ss take one grid and 8 subgrid anchors each (12,504
       simulations, 2.29 grids, in tt and 15,462, 2.84 grids, in ss) where tt took 9 grids; the
       held-out gate passes at every built held-out corner (report "Held-out error"). The
       refined grids hold 5,450 simulations a corner-grid against the plan's 2,200, so the whole
       specification plans 51,216 where the plan allows 26,400 (``plan:budget:anchors``).

Cases from the issue "Cases from a second review of the plan", each checked against the plan
(the plan, sections Measurement, Fit, Checks, Views and Budgets) with the shortest run that
shows it. Only cases that held for the plan are entered; each names what was run and where the
case now stands.

1. Pin capacitance had no check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held. The plan fitted only table entries, and no gate compares a pin capacitance tightly (the
sign-off compares it within a factor of 1.35).

Now: each input's rise_capacitance and fall_capacitance comes from the charge into the pin on
the arc bench: the charge up to the input's delay threshold over the voltage swung by then, held
at 0.76 of the charge over the edge's whole window (report "Pin capacitance study"). It is fitted
over temperature and supply like a table entry and predicted at every written corner
(``vicorner run``). The held-out gate compares it at the held-out corners within 5 % (report
"Held-out error"). Both charges of the worker are compared with ngspice's own integral of the
source current, on the command line, within 1 % (``tests/worker.rs``,
``one_entry_against_the_ngspice_command_line``): counting both edges would miss by a factor of 2.
``worker::tests::input_charges_of_the_swing_and_to_the_threshold`` checks both windows against
charges worked out in closed form for an input whose capacitance doubles at the threshold.

A driver loaded by real cell inputs (sg13g2_nand3b_1 B to Y into four sg13g2_buf_8 A inputs,
tt, 1.2 V, 25 C, 0.174 ns) gave OpenSTA delays 14.7 % (rise) and 22.1 % (fall) above ngspice
while the capacitance was the full-swing charge. The charge up to the delay threshold, held at
0.76 of the full swing, replaced it (report "Pin capacitance study"), and the load cases are now
a gate in CI (``tests/load_by_cell_input.rs``, 128 cases at three corners, each delay within
10 %).

Whole timed paths are a gate in CI as well. ``vicorner check-paths`` (a stage of ``make test``)
times sixteen fixed paths (tests/cases/paths/paths.toml): ten of the mapped design and the
one-instance bench, with every cell on a path and state arcs of sg13g2_xor2_1, sg13g2_mux2_1,
sg13g2_a22oi_1 and sg13g2_o21ai_1, and six of twelve stages whose nets also drive one, two or
three sg13g2_buf_8 inputs. Each path runs in OpenSTA with ``set_case_analysis`` on the corner's written library, and
in ngspice with every instance of the netlist on the kit's transistor netlists (decks/path.sp),
each edge from the DC operating point. It runs at every corner of the specification of each
process that the run built, less the corners that spec/left_out.toml leaves out, and each delay
must be within 10 % of ngspice. In the report "Timed paths" of commit cf1e469 (after ``vicorner
run`` of every process; ff's corners are outside CI) the paths with three sg13g2_buf_8 inputs a
net miss at cold_lowsupply, slow_1p08V_125C, hot_lowsupply and heldout_ss_1p14V_0C, the worst
-11.49 % (receivers-3-light at cold_lowsupply). These four corners, and eleven ss corners of the
matrix where the same paths miss (one run of ``vicorner check-paths --corners`` of every
matrix corner, outside CI), are left out of the delivered libraries with their errors (README,
sections "Corners left out" and "Pin capacitance"). The worst of the other paths over the fourteen corners is -9.96 %
(receivers-2-light at cold_lowsupply), and of the ten shorter paths +7.92 % (b0-y1 at
hot_highsupply).
``tests/timed_paths.rs`` checks a two-stage path against a hand sum of the written tables within
1 ps, and a blocked path that fails naming its stage.

2. Held-out corners chose the fit form, then served as its gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held: the plan chose forms by held-out error. Now ``vicorner study`` chooses forms and anchors
on study corners (spec/study.toml) that are neither anchors nor corners of the specification;
the held-out corners take part only in the gate of ``vicorner run``. For process tt the choice is
and for process ss the choice is in spec/anchors.toml and the report "Fit study", which judges
every trial at five study corners of each process. One exception, said plainly: the first run of
the pipeline used four anchors at the corners of tt's box and was judged at
heldout_tt_1p35V_60C (133 of 792 entries missed), before the study existed; that result was read.
The study then chose the nine-anchor form from the study corners alone. The chosen anchors share
the supply 1.35 V with heldout_tt_1p35V_60C, so that corner measures the fit across temperature
more than across supply.

3. A default arc's plain IOPATH can overwrite conditional delays in SDF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held. OpenSTA 3.1.0 writes the IOPATHs of a pin in the reverse order of the pin's timing groups
(seen by running ``write_sdf -include_typ`` on a library with the default arc first, where the
default IOPATH came last). The Liberty writer therefore puts each default arc after its state
arcs, and ``tests/sdf_order.rs`` runs ``sta/write_sdf.tcl`` on the committed library with one
sg13g2_mux2_1 and checks that the default IOPATH of each pin comes first. The project's SDF
writer moves a default IOPATH before the COND IOPATHs of the same pins whatever the order it is
given (``sdf::write`` tests), and ``vicorner sdf`` checks every file it writes twice: no default
IOPATH stands after a COND IOPATH of its pins, and the entries applied in file order, a plain
IOPATH to every path of its pins as Icarus does, leave each conditional path at its own COND
value (``sdf_view`` tests, both orders).

4. The anchor budget
~~~~~~~~~~~~~~~~~~~~

Held, and is larger than the case said. The study for tt (report "Fit study") found that
per-entry forms need nine anchors to stay within 5 % or 2 ps at the study corners, and four and
six missed. A point now costs 0.097 CPU-seconds (report "Benchmark", ``vicorner bench --jobs 1``
on the 670 grid points of typ_1p20V_25C), within the plan's 0.15 s. The refined grids of the six
cells hold 130 to 252 points an arc, more than the plan's estimate of about 71. A cold run of
process tt alone is 54,500 simulations, over the 26,400 the Budgets allow for the whole
specification.

Now: most anchors are simulated on a subgrid and completed from a parent anchor's grid by the
ratio of the two (src/reconstruct.rs). The study (report "Fit study") judged per-entry forms on
nine grids, a shared shape of three functions, the alpha-power law and four subgrid layouts at
five study corners of tt and of ss. tt's layout (one grid, 8 by 8 subgrids at the other two
supplies, 4 by 4 at the other two temperatures) takes 12,504 simulations; ss's is the same with
8 by 8 at 1.08 V -40 and 150 C, where cold_lowsupply and hot_lowsupply coincide with the
anchors, 15,462. On the single-edge measurement they miss 5 % or 2 ps at 2 study-corner entries
of tt, both at 140 C, and the plan's fit budget of 2.5 % or 1 ps at 66 (tt) and 31 (ss)
entries. Of the subgrid layouts, none meets the fit budget at both processes; nine whole grids
do. The cold run of tt and ss is 34,394 simulations, and of the whole specification 51,216
(report "Simulations used"). It stays open and listed in signoff/pending under
``plan:budget:anchors``.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - fault
     - now
   * - Written tables at cold_lowsupply, hot_lowsupply and slow_1p08V_125C missed 5 % or 2 ps
       of direct runs off the 4 by 4 subgrids of ss's 1.08 V anchors.
     - 8 by 8 there; ``tests/automotive_direct.rs`` compares both automotive corners with
       direct runs at every grid point.
   * - Twelve-stage paths with sg13g2_buf_8 inputs on every net ran past 10 % fast in
       OpenSTA (commit f25c2f5): threshold capacitance shortened each handed-on transition.
     - Capacitance 0.44 (rise), 0.32 (fall) of the way to full swing; paths gated at every corner.
   * - Paths with three sg13g2_buf_8 inputs a net ran 11.49 % fast at cold_lowsupply
       (check-paths, 1ad6400).
     - Unmended, as no share pair, receiver model or ramp shape holds them and the load gate.
       The four missing corners and eleven matrix corners are left out.
   * - Paths with four sg13g2_buf_8 or ten sg13g2_a22oi_1 inputs a net ran up to 14.51 %
       fast at every corner (check-paths, 46a0a93).
     - Unmended, not gated: leaving every corner out leaves signoff's kit comparison no
       library. The README states the miss.
