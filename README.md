# vicorner

vicorner writes corner-scaled timing views of IHP sg13g2 standard cells: Liberty, SDF and
Verilog `specify` models, for corners that the shipped library does not cover (hot, cold, low
supply), from few ngspice simulations. Every number in a written view comes from the project's
own ngspice runs on the kit's transistor netlists; no table is taken from a shipped library. A
run that fails gives no value: the table, arc, cell or corner it belongs to is not written, and
the run is reported. Its users are library and timing engineers who sign off at such corners
with OpenSTA, Yosys and a gate-level simulator.

## Status

See signoff/pending for what is not built yet.

## Tools

- ngspice 45 with libngspice (the shared library, loaded at run time)
- OpenSTA `sta`
- Yosys
- Icarus Verilog
- the IHP sg13g2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- Rust and cargo
- `signoff`: the machine's sign-off command; the project's sign-off is
  `signoff run signoff/vicorner.toml`, and only its last line SIGNOFF PASS is signed off;
  SIGNOFF OPEN means what fails stands on signoff/pending.

## Commands

```
make run     # the main job on its default: every cell and corner built so far,
             # Liberty under build/lib/, reports under reports/
make test    # the tests, the main job and the sign-off, as CI runs them via .ci/run
```

`make test` prints each stage with the seconds it took, saves signoff's output to
`build/signoff.out`, fails on SIGNOFF FAIL or SIGNOFF ERROR, runs `tools/check-pending.sh`
(accuracy gates never stand on signoff/pending) and prints the unmet figures.

## Outputs

```
build/lib/vicorner_sg13g2_<corner>.lib   Liberty, one file per corner
build/runs/wN/                           run folder of worker N (decks and logs of failed runs)
build/cache/                             simulation results by key (<sha256>.json)
build/signoff.out                        output of the last sign-off in make test
reports/                                 short reports, committed
```

## Layout

```
Cargo.toml            one crate, binary vicorner
Makefile              make run, make test, make clean
.ci/run               CI entry: checks tools and kit, then make test
src/main.rs           clap commands: run, grid, plan, simulate, worker, fit, write, validate, sdf, report
src/kit.rs            kit paths, netlists, shipped header and grids
src/logic.rs          Boolean expressions: parse Liberty and Verilog forms, evaluate, enumerate
src/arcs.rs           arcs and side states from a function
src/deck.rs           deck templates -> text
src/ngspice.rs        FFI to libngspice (shared API, callbacks)
src/worker.rs         worker process loop; pool.rs: job dispatch; cache.rs
src/measure.rs        crossings, delay, transition, charge, leakage
src/fit.rs            model forms, least squares, prediction, flags
src/liberty/          read.rs (nom), write.rs
src/sdf/              read.rs (nom), write.rs, merge.rs
src/verilog.rs        specify model writer
src/report.rs         counts, held-out errors, inversion, histograms
decks/                SPICE deck templates
sta/                  Tcl for OpenSTA: write_sdf.tcl
synth/                the small design and its Yosys script
spec/                 anchors.toml, grids.toml (generated), matrix.toml
signoff/              vicorner.toml, vicorner.limits.toml (locked copy), pending
tests/                integration tests, fixtures, faults/*.patch
tools/                check-pending.sh: no accuracy gate on signoff/pending
docs/                 review.md: the project's own review table
lib/, reports/        committed samples and short reports
```
