Design review of vicorner
=========================

This is the project's one review table. The first part gives each finding of the design review
(the document "vicorner: design review of the architecture", IDs DR-xx) with the test or run
that covers it now, or the step of the plan's section "Order of work" that will. The second part
holds the cases of the second review of the plan. Nothing more is claimed than the row says.

Findings of the design review
-----------------------------

The review ranked its findings in its first table as serious faults, except DR-O5 and DR-O6,
which it left unranked. It gave no rank to the corrections made after the first landing (DR-B6,
DR-O7) or to the findings of the later review (DR-B7, DR-O8, DR-L6).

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
     - Not built yet (Order of work, step 6).
   * - DR-O2 / DR-L2
     - serious
     - Single-state arcs written with ``when`` give COND-only IOPATHs, which Icarus ignores.
     - Single-state pins get plain arcs (``arcs`` tests ``check_when_sdf_cond_kit_and_plan_spellings``
       and ``kit_strings_match``). ``vicorner check-conditions`` refuses a conditional arc on a
       pin with one state, and ``make test`` runs it on every written library
       (``conditions::tests::single_state_pin_must_be_plain``). The COND stand-in in the
       timed-path gate is step 6.
   * - DR-B1
     - serious
     - Transient count and cost a point over budget.
     - The cost a point: reports "Measurement study" and "Benchmark" (figures there, each with
       its command). The count stands in signoff/pending (``plan:budget:anchors``).
   * - DR-B2
     - serious
     - Faults re-run everything on a cold key, and a 1000 times larger load crashes.
     - In part. The two faults of step 3 (``sdf_cond`` negated on a mux2_1 arc, o21ai_1 sense
       made positive) are ``[[fault]]`` entries whose build is ``vicorner run --cells`` of one
       cell at process tt on the copied cache. The kelvin and load faults come with step 5.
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
     - Counted by ``vicorner run`` in the report "Simulations used". The fit with fewer anchors is
       step 4.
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
     - ``fit::tests::flags_limits_and_anchor_ranges``. ``write`` with the flags is step 4.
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
     - Not built yet (step 8).
   * - DR-O6
     - unranked
     - The kit header's nom_voltage and nom_temperature were copied into another corner.
     - ``liberty::write::tests::order_and_corner_values``.
   * - DR-B6
     - not ranked
     - The plan bounded CI at 100 minutes where the specification allows 60.
     - The plan's Budgets now use 60 minutes on 2 cores. With the six cells at tt (9 anchors),
       ``.ci/run`` on a fresh clone pinned to 2 cores (``taskset -c 0,1``) took 57 min 47 s, so
       processes ss and ff cannot be added before the anchors are fewer. The projection of the
       whole run in the report "Simulations used" is step 5a; the count stands in
       signoff/pending.
   * - DR-O7
     - not ranked
     - The full-swing charge overstates a real input's load on its driver (buf_8 A, 22.1 %).
     - Not built yet (step 5a). The case stands in signoff/pending
       (``plan:check:load_by_cell_input``) with ``tests/load_by_cell_input.rs`` as a listed miss.
   * - DR-B7
     - not ranked
     - The first rewrite of the budget still did not fit, and nothing failed when it was missed.
     - Not built yet (steps 4 and 5a: the count gate on the planned job list).
   * - DR-O8
     - not ranked
     - A capacitance measure below 0.74 of the full-swing charge passes the project's gate and
       fails signoff.
     - Not built yet (step 5a). Today's measure is the full-swing charge itself.
   * - DR-L6
     - not ranked
     - A pin-capacitance method chosen and gated at one corner confirms itself.
     - Not built yet (step 5a).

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
     - Fixed in part. It is fitted over T and V, in the held-out gate (5 %), and compared with
       ngspice's own charge integral within 1 % (``tests/worker.rs``). The delay into real cell
       inputs misses by 14.7 % and 22.1 % (listed in signoff/pending, test kept as a listed miss).
   * - 2
     - Held-out corners chose the fit form.
     - Fixed. ``vicorner study`` chooses on study corners (spec/study.toml). One held-out result
       of a four-anchor first run was read before the study existed.
   * - 3
     - A default IOPATH can overwrite conditional delays in SDF.
     - In part. OpenSTA 3.1.0 writes a pin's IOPATHs in the reverse order of its timing groups,
       so the Liberty writer puts each default arc after its state arcs, and
       ``tests/sdf_order.rs`` checks on the committed library that ``write_sdf`` gives the
       default IOPATH of every sg13g2_mux2_1 pin first. The SDF view itself is step 6, and the
       rule stands with the SDF row of signoff/pending.
   * - 4
     - The anchor budget.
     - Still open and listed. tt needs 9 anchors with per-entry forms (report "Fit study"), and
       the refined grids hold more points than the plan's estimate.

Cases from the issue "Cases from a second review of the plan", each checked against the plan
(the plan, sections Measurement, Fit, Checks, Views and Budgets) with the shortest run that
shows it. Only cases that held for the plan are entered; each names what was run and where the
case now stands.

1. Pin capacitance had no check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held. The plan fitted only table entries, and no gate compares a pin capacitance tightly (the
sign-off compares it within a factor of 1.35).

Now: each input's rise_capacitance and fall_capacitance is the charge into the pin over its
edge's window on the arc bench, over the supply; it is fitted over temperature and supply like a
table entry and predicted at every written corner (``vicorner run``). The held-out gate compares
it at the held-out corner within 5 % (report "Held-out error"). The worker's charge is compared
with ngspice's own integral of the source current, on the command line, within 1 %
(``tests/worker.rs``, ``one_entry_against_the_ngspice_command_line``): counting both edges would
miss by a factor of 2.

Still open, and listed in signoff/pending: a driver loaded by real cell inputs
(``tests/load_by_cell_input.rs``: sg13g2_nand3b_1 B to Y into four sg13g2_buf_8 A inputs, tt,
1.2 V, 25 C, 0.174 ns) gives OpenSTA delays 14.7 % (rise) and 22.1 % (fall) above ngspice on the
written library, against a bound of 10 %. The same bench with an ideal capacitor of the
library's value agrees within 0.3 %, and the kit's own library misses the same way, so the
cause is the single full-swing capacitance of a real gate input, not a wrong value. The test is
kept as a listed miss (ignored in ``cargo test``); with the capacitance doubled it misses by 75 %
and 106 %, with it halved by 18 % and 21 %.

2. Held-out corners chose the fit form, then served as its gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Held: the plan chose forms by held-out error. Now ``vicorner study`` chooses forms and anchors
on study corners (spec/study.toml) that are neither anchors nor corners of the specification;
the held-out corners take part only in the gate of ``vicorner run``. For process tt the choice is
in spec/anchors.toml and the report "Fit study". One exception, said plainly: the first run of
the pipeline used four anchors at the corners of tt's box and was judged at
heldout_tt_1p35V_60C (133 of 792 entries missed), before the study existed; that result was read.
The study then chose the nine-anchor form from the study corners alone. The chosen anchors share
the supply 1.35 V with heldout_tt_1p35V_60C, so that corner measures the fit across temperature
more than across supply.

3. A default arc's plain IOPATH can overwrite conditional delays in SDF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Not built yet: SDF is written from step 6 on. One part is in place. OpenSTA 3.1.0 writes the
IOPATHs of a pin in the reverse order of the pin's timing groups (seen by running
``write_sdf -include_typ`` on a library with the default arc first, where the default IOPATH came
last). The Liberty writer therefore puts each default arc after its state arcs, and
``tests/sdf_order.rs`` runs ``sta/write_sdf.tcl`` on the committed library with one
sg13g2_mux2_1 and checks that the default IOPATH of each pin comes first. The rule for the rest: in single-corner and
merged SDF, each default (plain) IOPATH is written before the COND IOPATHs of the same path, and
a test applies the entries in file order and checks the final delay of every conditional path.
The case stands in signoff/pending under ``plan:view:sdf``.

4. The anchor budget
~~~~~~~~~~~~~~~~~~~~

Held, and is larger than the case said. The study for tt (report "Fit study") found that
per-entry forms need nine anchors to stay within 5 % or 2 ps at the study corners, and four and
six missed. A point now costs 0.097 CPU-seconds (report "Benchmark", ``vicorner bench --jobs 1``
on the 670 grid points of typ_1p20V_25C), within the plan's 0.15 s. The refined grids of the six
cells hold 130 to 252 points an arc, more than the plan's estimate of about 71. A cold run of
process tt alone is 54,500 simulations, over the 26,400 the Budgets allow for the whole
specification. It stays open and listed in signoff/pending under
``plan:budget:anchors``. The fit with fewer anchors is step 4 of the plan's order of work.
