# GURPA

GURPA sizes residue stages of pipeline ADCs on IHP SG13G2 3.3 V devices, smallest area first. From one typed
description it derives the capacitors (kT/C and matching, with CFCS mismatch shaping counted), sizes the opamp
from the settling requirement with gm/ID tables, and writes SPICE, GDS and LEF. The blocks it is proved on: a
fully differential 1-bit/stage CFCS first stage (`cfcs_stage1`), a second stage scaled from it
(`cfcs_stage2`) and a bootstrapped sampling switch (`bootstrap_switch`).

Documents cited: *Oversampled Pipeline A/D Converters with Mismatch Shaping* (Shabra, MIT thesis, 2001), "the
thesis"; *Systematic Figure of Merit Computation for the Design of Pipeline ADC* (Barrandon, Crand, Houzet,
DATE 2005), "the FoM paper".

## Set-up and test

Two commands do all the set-up on a fresh machine of this kind (Debian with the kit and the EDA tools):

| command | what it does |
|---|---|
| `make` | installs what is missing (the package with numpy and klayout, and pytest, into `python3`), then builds every view of the embedded default design `designs/stage1.toml`: SPICE into `build/spice`, GDS into `build/gds` |
| `make test` | what `.ci/run` runs: pytest, `make`, the project's own layout checks (`make check-layout`), `signoff run` on every design, then prints `signoff/pending` |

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
| `gurpa/netlist/` | SPICE writers, one function per cell |
| `gurpa/layout/` | klayout.db generators (`build.py` is the entry under `klayout -zz -r`) |
| `gurpa/checks/` | the project's own layout checks: guard ring, common centroid |
| `gurpa/measure/` | measurements that benches run (the ratio bench of the array) |
| `designs/` | designs; `stage1.toml` is hand-chosen until the sizer writes it |
| `signoff/` | `NAME.toml`, the locked `NAME.limits.toml` copies, `pending` |
| `tests/` | pytest; `cases/` inputs the project writes, `faults/` deliberate test-bug patches |
| `benches/probes/` | short probe simulations of the plan's cases (issue 5), run with `make -C benches/probes` |
| `docs/review.md` | the project's review table: each design-review finding, the test or run that covers it, its result |

## Status

Built: the capacitor array `cfcs_caparray` of the first stage (typed design, SPICE, layout, guard-ring and
common-centroid checks, the ratio bench); signoff passes its drc, lvs, pex, the project's row array_ratio and
the fault no_guard_ring. Everything else is on `signoff/pending`; `signoff run signoff/cfcs_stage1.toml` ends
SIGNOFF OPEN.
