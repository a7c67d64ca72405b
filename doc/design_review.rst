Second review of the plan: cases that held
==========================================

Cases from the issue "Cases from a second review of the plan", each checked against the plan
(the plan, sections Measurement, Fit, Checks, Views and Budgets) with the shortest run that
shows it. Only cases that held for the plan are entered; each names what was run and where the
case now stands.

1. Pin capacitance had no check
-------------------------------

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
---------------------------------------------------------------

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
-----------------------------------------------------------------------

Not built yet: SDF is written from issue 6 on. The rule for that part: in single-corner and
merged SDF, each default (plain) IOPATH is written before the COND IOPATHs of the same path, and
a test applies the entries in file order and checks the final delay of every conditional path.
The case stands in signoff/pending under ``plan:view:sdf``.

4. The anchor budget
--------------------

Held, and is larger than the case said. The study for tt (report "Fit study") found that
per-entry forms need nine anchors to stay within 5 % or 2 ps at the study corners; four and six
missed. The worker's measured cost is about 0.22 CPU-seconds a point (``make test`` in CI:
1960 points in 54.7 s on 8 workers), above the plan's 0.15 s. At nine anchors a process and
that cost, the full specification would not fit the plan's 50 minutes on 2 cores. Still open,
and listed in signoff/pending under ``plan:budget:anchors``; the shared-shape fit and the
cheaper point are the two ways the plan names (issues 3 and 5).
