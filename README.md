# GURPA

GURPA is planned to size residue stages of pipeline ADCs on IHP SG13G2 3.3 V devices, smallest area first: from
one typed description derive the capacitors (kT/C and matching, with CFCS mismatch shaping counted), size the
opamp from the settling requirement with gm/ID tables, and write SPICE, GDS and LEF. The blocks it is to be proved
on: a fully differential 1-bit/stage CFCS first stage (`cfcs_stage1`), a second stage scaled from it
(`cfcs_stage2`) and a bootstrapped sampling switch (`bootstrap_switch`).

What is built today stands under Status, at the end.

Documents cited: *Oversampled Pipeline A/D Converters with Mismatch Shaping* (Shabra, MIT thesis, 2001), "the
thesis"; *Systematic Figure of Merit Computation for the Design of Pipeline ADC* (Barrandon, Crand, Houzet,
DATE 2005), "the FoM paper".

## Set-up and test

Two commands do all the set-up on a fresh machine of this kind (Debian with the kit and the EDA tools):

| command | what it does |
|---|---|
| `make` | installs what is missing (the package with numpy and klayout, and pytest, into `python3`), then builds the views that exist of the embedded default design `designs/stage1.toml`: SPICE into `build/spice` (`python -m gurpa build`, SPICE only), GDS into `build/gds` (`gurpa/layout/build.py` under `klayout -zz -r`) |
| `make test` | what `.ci/run` runs: pytest, `make`, the project's own layout checks (`make check-layout`), `signoff run signoff/cfcs_stage1.toml` (the only signoff configuration so far), then prints `signoff/pending` |

Other targets: `make spice`, `make layout`, `make check-layout`, `make signoff-cfcs_stage1`, `make lock` (copies
the locked corners and rows from `../shared/lock`, `rsync -rl --exclude pending`), `make clean`.

Tools the project needs on the machine: `klayout` (run with `KLAYOUT_PATH` at the kit's klayout folder for
the SG13_dev PCells), `ngspice`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is the project's sign-off command (`signoff help`). It judges what the project built: the kit's DRC,
LVS, extraction, the specification rows over corners and mismatch, the lock and the planted faults. Its last
line is the verdict:

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed: the only verdict that is signed off |
| `SIGNOFF OPEN` | everything that failed is on `signoff/pending`; not signed off |
| `SIGNOFF PARTIAL` | `--only` left checks out; not signed off |
| `SIGNOFF FAIL`, `SIGNOFF ERROR` | a check failed that is not pending, or the configuration cannot be read |

Only `SIGNOFF PASS` is signed off. `signoff/pending` lists every row, cell, bench and fault of the plan that is
not built or not met yet, with its reason; there is no release while it holds a row.

## Layout of the repository

| path | content |
|---|---|
| `gurpa/design.py` | the typed design (dataclasses), loaded from `designs/*.toml` and checked on load |
| `gurpa/placement.py` | the array's cell name, port order, net table and unit placement: the one source that the writers, checks and benches share |
| `gurpa/netlist/` | SPICE writers, one function per cell (`caparray_spice.py`) |
| `gurpa/layout/` | klayout.db GDS writers (`caparray_gds.py`; `build.py` is the entry under `klayout -zz -r`) |
| `gurpa/checks/` | the project's own layout checks: guard ring, common centroid |
| `gurpa/measure/` | measurements that benches run (the ratio bench of the array) |
| `designs/` | designs; `stage1.toml` is hand-chosen until the sizer writes it |
| `signoff/` | `NAME.toml`, the locked `NAME.limits.toml` copies, `pending` |
| `tests/` | pytest; `cases/` inputs the project writes, `faults/` deliberate test-bug patches |
| `benches/probes/` | short probe simulations of the plan's cases (issue 5), run with `make -C benches/probes` |
| `docs/review.md` | the project's review table: each design-review finding, the test or run that covers it, its result |

## Status

What is built, and what is not:

| part | state |
|---|---|
| typed design, capacitor array `cfcs_caparray`: SPICE, GDS, own layout checks, ratio bench | built |
| signoff of `cfcs_stage1` (the array only: drc, lvs, pex, row array_ratio, fault no_guard_ring) | runs in CI, ends SIGNOFF OPEN |
| device tables, sizer (capacitors, opamp, switches), predictions | not built: the array's design is hand-chosen |
| opamp, network, switches, logic, the stage's top cell, its benches | not built |
| LEF, symbol, Verilog-A, datasheet | not built |
| `cfcs_stage2`, `bootstrap_switch` and their signoff configurations | not built: `make test` runs signoff on `cfcs_stage1` only |
| behavioural model, the FoM paper's methods | not built |

Each part that is not built is a row of `signoff/pending` with its reason.
