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
| `make` | installs what is missing (the package with numpy and klayout, and pytest, into `python3`); builds the device tables if missing (`make tables`: 108 ngspice decks into `build/tables`); sizes the first stage from `specs/stage1.toml` into `designs/stage1.toml` (`gurpa size`); writes the per-corner predictions `build/predict/stage1.csv` (`gurpa predict`); then the views that exist: SPICE into `build/spice` (`python -m gurpa build`, SPICE only), GDS into `build/gds` (`gurpa/layout/build.py` under `klayout -zz -r`) |
| `make test` | what `.ci/run` runs: the tables, pytest, `make`, `make check-design` (the committed `designs/stage1.toml` must be what `gurpa size` writes), the project's own layout checks (`make check-layout`, `make check-antenna`), `signoff run signoff/cfcs_stage1.toml` (the only signoff configuration so far), then prints `signoff/pending` |

Other targets: `make tables`, `make design`, `make predict`, `make bench` (the sizer's CPU time over three runs),
`make characterise` (the settle benches' full form at every corner, outside CI), `make characterise-mc` (the mc
bench's full form over its 30 samples and the tables of doc/mc-samples.md, outside CI),
`make spice`, `make layout`, `make check-layout`, `make check-antenna`, `make picture` (the stage's layout as
doc/figures/cfcs_stage1.png), `make signoff-cfcs_stage1`, `make lock` (copies the locked corners and rows from `../shared/lock`,
`rsync -rl --exclude pending`), `make clean`.

The sizer on its own: `python3 -m gurpa size specs/stage1.toml` prints what binds, the figures per corner, the
capacitance that the 0.1 % matching habit and the settle_mc row would need, and writes `designs/stage1.toml`;
`python3 -m gurpa predict designs/stage1.toml` prints and writes the predictions. The hand calculation beside the
sizer's figures is `doc/sizing-stage1.md`.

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
| `gurpa/spec.py` | the typed specification (dataclasses), loaded from `specs/*.toml` and checked on load |
| `gurpa/design.py` | the typed design (dataclasses), loaded from `designs/*.toml` and checked on load |
| `gurpa/tables.py` | device tables of sg13_hv_nmos and sg13_hv_pmos: ngspice sweeps, build, loading, look-up |
| `gurpa/sizing/` | the sizer: capacitors (`caps.py`), device look-ups (`devices.py`), the stage per corner (`model.py`) and its amplifying phase as a half circuit (`halfcircuit.py`), the switch network per corner (`network.py`), the search (`opamp.py`), bias and switches, area model, predictions, report |
| `gurpa/circuits/` | each cell's circuit, read from the design: the array's ports, net table and unit placement (`caparray.py`), the opamp's ports, elements, rows and mirror map (`opamp.py`), the network's and the stage's circuits with the network's rows (`network.py`); the writers, checks and benches take them from here |
| `gurpa/geometry/` | the drawing rules that the GDS writers and the sizer's area model share, and the opamp's track router |
| `gurpa/netlist/` | SPICE writers (`caparray_spice.py`, `opamp_spice.py`, `network_spice.py` for the network and the stage) |
| `gurpa/layout/` | klayout.db GDS writers (`caparray_gds.py`, `opamp_gds.py` with the row code that the network shares, `network_gds.py`, `stage_gds.py`; `build.py` is the entry under `klayout -zz -r`) |
| `gurpa/checks/` | the project's own layout checks: guard ring (array and input pair), common centroid |
| `gurpa/checks/antenna.py` | the antenna check, which runs the kit's KLayout deck with its antenna rules only on every built cell, each in its own folder under `build/antenna` (`make check-antenna`, also run by `make test`) |
| `gurpa/measure/` | measurements that benches run: the ratio bench of the array; the post scripts of the ac and loop benches; the settle and settle_offset command benches of the whole stage (`settle.py`, with its decks in `settle_deck.py` and the netlist copy with the offset source in `stage_netlist.py`); the noise command bench (`noise.py`, its decks in `noise_deck.py`, its figures in `noise_post.py`); the mc command bench (`mc.py`) and the tables of its samples (`mc_report.py`) |
| `benches/` | ngspice decks that signoff runs on the extracted cells: `ac.sp` (opamp open-loop DC gain, output common mode and VDD current), `loop.sp` (amplifying phase, differential and common-mode loop gain), `supply.sp` (the whole stage's average VDD current over two conversions) |
| `specs/` | typed specifications; `stage1.toml` holds the first stage's table, its load and corners |
| `designs/` | designs generated by `gurpa size` (each file's header says so; never edited) |
| `signoff/` | `NAME.toml`, the locked `NAME.limits.toml` copies, `pending` |
| `tests/` | pytest; `cases/` inputs the project writes, `faults/` deliberate test-bug patches |
| `benches/probes/` | probe simulations run with `make -C benches/probes`: the array's and the input pair's mismatch, and the settle probe (the schematic opamp in a stage of ideal switches, the second simulation the settling and noise model is held to) |
| `doc/design_review.rst` | the project's review table: each design-review finding, the test or run that covers it, its result |
| `doc/sizing-stage1.md` | the hand calculation of the first stage at tt beside the sizer's output |
| `doc/opamp-stage1.md` | the opamp: devices, bias and CMFB, benches, gain, margins, output common mode and current per corner against GURPA, layout |
| `doc/caparray.md` | the capacitor array: ports, nets, placement, layout and the wiring order |
| `doc/stage1.md` | the whole first stage: ports, switches, logic and drivers, clocks, layout, the settle, settle_offset and supply benches, figures per corner, faults |
| `doc/stage1-layout.md` | the layout of cfcs_network and cfcs_stage1: rows, the top-plate gates and summing nodes, the stage's wiring, extracted couplings |
| `doc/stage1-layout.md` | the layout of `cfcs_network` and `cfcs_stage1`: rows, the array's wiring, the stage's wires, summing-node capacitance; `doc/figures/` holds the picture and its script |

## Status

What is built, and what is not:

| part | state |
|---|---|
| typed design, capacitor array `cfcs_caparray`: SPICE, GDS, own layout checks, ratio bench | built; the array is the sized one |
| opamp `cfcs_opamp`: SPICE, GDS, guard ring round the input pair, benches ac and loop | built |
| signoff of `cfcs_stage1` (the array, the opamp, the network and the stage: drc, lvs, pex, rows array_ratio, opamp_gain, phase_margin, cm_phase_margin, predict_gain, settle, supply, area, predict_settle, noise, predict_noise, settle_mc and straddle and the own rows ocm_err, idd_pred, settle_offset and settle_dyn; faults no_guard_ring, no_pair_ring, c2p_wire_3um, tail_5pct_narrow, drop_c1_unit and half_input_pair) | runs in CI, ends SIGNOFF OPEN; c2p_wire_3um is a listed miss |
| antenna check of every built cell (`make check-antenna`, the kit's KLayout deck; signoff does not run antenna rules) | runs in CI |
| typed specification, device tables, sizer for capacitors, opamp (bias and CMFB included), every switch of the stage and the drivers of their gates, predictions | built; the amplifying phase is a linear half circuit (settling by residues after a slewing segment, loop gain, noise) held to the settle probe (doc/sizing-stage1.md); the CFCS matching tolerance is the thesis's first-order figure; the search budgets bias and CMFB as a 20 % current share |
| sizer for the bootstrapped switch | not built |
| network (switches, logic, drivers and the array) `cfcs_network` and the stage's top cell `cfcs_stage1`: SPICE, GDS | built; signoff drc, lvs and pex pass on both (doc/stage1.md, doc/stage1-layout.md) |
| the stage's settle, settle_offset and supply benches, faults drop_c1_unit and half_input_pair | built, in CI: settle, supply and area met, both faults caught; predict_settle misses at three corners and settle_offset stops on its hold check, both on the extracted stage's 31 ns tail (doc/stage1.md) |
| the stage's noise bench | built, in CI: noise and predict_noise met at every corner (doc/stage1.md) |
| the stage's mc bench | built, in CI in its short form: settle_dyn met, settle_mc open as out of reach (attempt 1), straddle met in the full form (`make characterise-mc`) and not read in CI (doc/stage1.md, doc/settle-mc-attempts.md) |
| LEF, symbol, Verilog-A, datasheet | not built |
| `cfcs_stage2`, `bootstrap_switch` and their signoff configurations | not built: `make test` runs signoff on `cfcs_stage1` only |
| behavioural model, the FoM paper's methods | not built |

Each part that is not built is a row of `signoff/pending` with its reason.
