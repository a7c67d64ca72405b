# The project's own review table

One row per finding of the design review (its table of findings, DR-O1 to DR-O6). "Covered
by" names the test or run that covers the finding now, or the project issue that will. Nothing
else is claimed.

| ID | finding | covered by |
|---|---|---|
| DR-O1 | OpenSTA's default `write_sdf` leaves typ empty; Icarus annotates nothing | issue 6 |
| DR-O2 / DR-L2 | single-state arcs written with `when` give COND-only IOPATHs; COND items vs the timed-path gate | issue 4 and issue 6 |
| DR-B1 | transient count and per-point cost over budget | issue 3 (simulation engine to budget) |
| DR-B2 | faults re-run everything on a cold key; a 1000x larger load crashes | issues 4 and 5 (faults with narrow builds) |
| DR-B3 | grid refinement used the whole 5 % / 2 ps; budget not split | issue 3 (simulation engine to budget) |
| DR-L3 | anchors with different grids; shard job lists without midpoints | issue 3 (simulation engine to budget) |
| DR-B4 | first issue too large; first cells cannot pass on the kit grid | the order of work (issues 2 to 9) |
| DR-B5 | "few simulations" loses by the plan's own count | issue 5; the count is reported now by `vicorner run` in the report "Simulations used" (process tt: 9 anchors, more simulations than a full grid of its three written corners) |
| DR-L1 | o21ai_1 A2 to Y delay is negative (-86 ps); log fit dropped it | measure unit test `measure::tests::delay_and_transition_by_hand` (negative delay measured) and fit test for a negative delay on a linear scale (`fit` module tests: `log_scale_refuses_non_positive_linear_takes_negative`); the o21ai_1 entry itself: issue 4 (state-dependent arcs) |
| DR-L4 | a library below every anchor written without a flag; no held-out corner above 125 C | `fit::tests` flags tests (`flags_limits_and_anchor_ranges`; written, issue 5 wires them into `write`) |
| DR-L5 | cache key misses model files, included files, ngspice and measurement versions | `kit::tests::a_changed_included_file_changes_the_digest`, `kit::tests::simulation_inputs_reach_every_depth`, `cache::tests::every_part_changes_the_key`, `cache::tests::put_get_and_garbled_entries` |
| DR-O5 | inversion search stopped at 125 C and reported fit noise | issue 8 |
| DR-O6 | kit header's nom_voltage and nom_temperature copied into another corner | Liberty writer test that nom_voltage is the corner's (`liberty::write` tests: `order_and_corner_values`) |

## Second review of the plan (cases from an issue)

Each case that held is entered, with what was run, in the document "Second review of the plan:
cases that held".

| # | case | status |
|---|---|---|
| 1 | pin capacitance has no check | fixed in part: fitted over T and V, in the held-out gate (5 %), and compared with ngspice's own charge integral within 1 % (`tests/worker.rs`); the delay into real cell inputs misses by 14.7 % and 22.1 % (listed in signoff/pending, test kept as a known miss) |
| 2 | held-out corners choosing the fit form | fixed: `vicorner study` chooses on study corners (spec/study.toml); one held-out result of a four-anchor first run was read before the study existed |
| 3 | default-arc IOPATH order in SDF | not built yet (issue 6); the rule stands with the SDF row of signoff/pending |
| 4 | anchor budget | still open and listed: tt needs 9 anchors with per-entry forms; 0.22 CPU-s a point |
