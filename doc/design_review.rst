# Review table

One row per finding of the plan's design review (R1-R12, 2026-12-20), then the cases of the second review of
the plan (issue 5, S1-S5), then the project's own findings (F1 on), then the review of the capacitor array (issue 7),
then the sizer (issue 3). Each row names the test or run that covers
it and its last result. A part that is not built says so; its pending row is in `signoff/pending`.

Runs named below:

| run | what | when |
|---|---|---|
| ci-6 | `.ci/run` on a clean clone of main at commit 71fd3c6 ("Records: pending follows the array's area ..."), beside ../shared, 8 cores, empty HOME | 2026-12-20 |
| pex-1 | `signoff run signoff/cfcs_stage1.toml --only drc,lvs,pex` on the first array routing (Metal5 wires in channels between columns), in a working tree that was never committed | 2026-12-20 |
| pex-2 | the same on the present routing (Metal4 wires under the plates) | 2026-12-20 |
| so-1 | `signoff run signoff/cfcs_stage1.toml` with the ratio bench at the four corners | 2026-12-20 |
| so-2 | `signoff run signoff/cfcs_stage1.toml` on a clean clone of commit d0a5b19 (the array with the Metal1-Metal5 stacks inside the ring and the boundary round every shape), 8 cores | 2026-12-20 |
| fault-c2p | signoff's faults check on the planted `tests/faults/c2p_wire_3um.patch` (`signoff run signoff/cfcs_stage1.toml --only faults`), and the same plant at other lengths in a copy of d0a5b19 that was not kept (`signoff run ... --only drc,lvs,pex,spec`) | 2026-12-20 |
| probe-A | `make -C benches/probes caparray-mismatch`: C2/C1 of `cfcs_caparray`, tt 27 C, cap_typ_mismatch, 30 seeds | 2026-12-20 |
| probe-B | `make -C benches/probes hv-nmos-offset`: sg13_hv_nmos pair offset, tt 27 C, mos_tt_mismatch, 30 seeds | 2026-12-20 |
| tables-1 | `make tables`: 108 ngspice decks, 8 jobs: 39.4 s wall, 3.70 CPU-min; with `--jobs 2` 100 s wall; the 8-job and 2-job tables are equal bit for bit | 2026-12-20 |
| tables-2 | `python3 -m gurpa.tables build --jobs 6` with VSB 0, 0.5, 1.0, 2.0 V (issue 8): 108 decks, 42.9 s wall, 219 s user + sys (3.65 CPU-min); the points at VSB 0, 0.5 and 1.0 V give the same sizing (designs/stage1.toml's signal path unchanged) | 2026-12-21 |
| probe-C | a one-off ngspice deck (not kept): AC drain current of one 10 um hv device, VDS 1 V, gate 0.85 V, mos_tt 27 C: drain capacitance 6.77 fF (nmos) and 4.45 fF (pmos) at L 0.45 um, 6.62/4.43 fF at 1 um, 6.58/4.43 fF at 2 um | 2026-12-20 |
| so-3 | `signoff run signoff/cfcs_stage1.toml` on a working tree with the sizer's first array, 10 + 10 units of 8 um in 5 rows x 8 columns (never committed) | 2026-12-20 |
| so-4 | the same on the sized array of 10 rows x 4 columns, the working tree that became commit cd0c33b, 8 cores: 22.9 s wall | 2026-12-20 |
| size-1 | `python3 -m gurpa size specs/stage1.toml` at commit cd0c33b on the tables of tables-1 (the design file of that commit) | 2026-12-20 |
| predict-1 | `python3 -m gurpa predict designs/stage1.toml` at commit cd0c33b (build/predict/stage1.csv) | 2026-12-20 |
| size-2 | `python3 -m gurpa size specs/stage1.toml` after the search's refinement (every set ranked again on the best array): 16 + 16 units of 6.5 um, 12101 um2 of estimated area against 13183 um2 in size-1; 5.7 s CPU alone on this machine. Commit f37c06c ranked the best array's two neighbours too and gave the same design file in 8.3 s | 2026-12-21 |
| ci-10 | `.ci/run` on a clean clone of main at commit f37c06c, beside ../shared, 8 cores, empty HOME: 354 passed, 1 expected failure (the listed miss of F8); check-design passes; SIGNOFF OPEN; 163.7 s wall, 6.41 CPU-min | 2026-12-21 |
| predict-2 | `python3 -m gurpa predict designs/stage1.toml` on the design of size-2 | 2026-12-21 |
| so-5 | `signoff run signoff/cfcs_stage1.toml` on the array of size-2 (8 rows x 8 columns), 8 cores: drc, lvs, pex pass; array_ratio 0.00211 % (tt), 0.00192 % (ss_hot), 0.00233 % (ff_cold), 0.00232 % (tt_hot); area 8411.8 um2 | 2026-12-21 |
| op-1 | ngspice operating point of the schematic cfcs_opamp in the ac bench's circuit at tt, commit 3daa1fa (doc/opamp-stage1.md, devices at tt) | 2026-12-21 |
| sim-1 | `signoff sim signoff/cfcs_stage1.toml ac --schematic` and `... loop --schematic`, commit 3daa1fa: gain 90.40-93.17 dB, pm 79.6-87.7 deg, cm pm 88.4-95.2 deg | 2026-12-21 |
| so-6 | `signoff run signoff/cfcs_stage1.toml` on the working tree that became commit 91eda55 (the first cfcs_opamp layout, 11,678 um2), 8 cores, 38.6 s wall: drc, lvs, pex pass for both cells; opamp_gain, phase_margin, cm_phase_margin, predict_gain and array_ratio met at the four corners (doc/opamp-stage1.md) | 2026-12-21 |
| so-7 | `signoff run signoff/cfcs_stage1.toml` on commit 9108042 (the compacted cfcs_opamp, 63.45 x 107.82 um = 6,840.9 um2), 8 cores, 30.5 s wall: drc, lvs, pex pass; opamp_gain 90.41-93.17 dB, pm_deg 76.97-85.37 deg, cm_pm_deg 85.52-92.73 deg, predict_gain 0.59-2.22 dB, array_ratio as in so-5 | 2026-12-21 |
| so-8 | `signoff run signoff/cfcs_stage1.toml` on commit c59bc00, 8 cores, 41.0 s wall: the figures of so-7; faults no_guard_ring and no_pair_ring caught, c2p_wire_3um open (the listed miss) | 2026-12-21 |
| tran-1 | a transient probe deck (not kept): benches/loop.sp on the schematic netlists with VCMO stepped by 50 mV at 100 ns and VREFP by 100 mV at 200 ns, tran 0.05 ns to 400 ns, at tt, ff_cold and tt_hot, commit f06ac1e (doc/opamp-stage1.md) | 2026-12-21 |
| fault-ring | `signoff run signoff/cfcs_stage1.toml --only faults` with the fault no_pair_ring added: no_guard_ring and no_pair_ring caught, c2p_wire_3um open (the listed miss) | 2026-12-21 |
| probe-1 | `make -C benches/probes settle-probe` on the design of 8711384: the schematic cfcs_opamp in a stage of ideal switches and capacitors, 48 transients with held twins and the noise of PHI2 and PHI1 at tt and tt_hot, 296 s ngspice CPU (tests/cases/settle_probe_8711384.csv) | 2026-12-21 |
| sw-c | tests/cases/switch_cap.sp: a 10 um hv NMOS and PMOS that are on, channel 1.5 V, tt: 11.1 and 9.1 fF on one terminal with the other held | 2026-12-21 |
| sim-2 | `signoff sim signoff/cfcs_stage1.toml loop --schematic` on a design of the resize's search (12 + 12 units, never committed): pm 57.0 to 65.0 deg; the half circuit without the PHI2 gates' capacitance read 4.5 to 8 deg more, with it within 0.3 deg | 2026-12-21 |
| size-3 | `python3 -m gurpa size specs/stage1.toml` with the half-circuit model (commits adfa77e to 1142e60; the design file of 33758d1) | 2026-12-21 |
| predict-3 | `python3 -m gurpa predict designs/stage1.toml` at commit dd52608 (build/predict/stage1.csv); the held-error column takes the worse of both loads from the commit that follows 20f6f78 (tt_hot 0.00541 against 0.00540 %) | 2026-12-21 |
| probe-2 | the settle probe of the resized stage (commit 33758d1), 106 runs, 385 s ngspice CPU on 6 jobs (tests/cases/settle_probe_33758d1.csv, settle_probe_noise_33758d1.csv) | 2026-12-21 |
| op-2 | ngspice operating point of the schematic cfcs_opamp in the ac bench's circuit at tt, commit dd52608 (doc/opamp-stage1.md) | 2026-12-21 |
| so-9 | `signoff run signoff/cfcs_stage1.toml` on commit 33758d1, 8 cores: 9 min 14 s wall, the loop bench at ff_cold on ngspice's transient fallback for most of it; pm 57.45 deg at ff_cold from that operating point | 2026-12-21 |
| so-10 | `signoff run signoff/cfcs_stage1.toml` on commit dd52608 (operating points by source stepping), 8 cores: 47.1 s wall, 3.4 CPU-min; drc, lvs, pex pass; opamp_gain 88.19 to 89.81 dB, pm_deg 57.62 to 65.38 deg, cm_pm_deg 76.39 to 83.53 deg, predict_gain 1.55 to 2.75 dB, array_ratio 0.00192 to 0.00233 % | 2026-12-21 |
| cross-1 | signoff's ac and loop decks of so-10 with their corner lines changed to ss_cold, ff_hot_low, ss_passive_bcs and ff_passive_wcs (and the passive cases at -40 C and at 125 C, 3.0 V), one run at a time; the settle probe at the two passive cases with tables (tests/cases/cross_corners_0a173d3.csv; doc/opamp-stage1.md) | 2026-12-21 |
| bench-1 | `make bench` at commit 1142e60: gurpa size 3 times, 8.65 s CPU per run on average, 9.29 s the largest | 2026-12-21 |

## Design review of the plan (R1-R12)

| id | finding | test or run that covers it | last result |
|---|---|---|---|
| R1 | settle tested only small residues; the sizer must budget the static error \|r\|/(A*beta) | sizing side: the half circuit's settling (gurpa/sizing/halfcircuit.py) holds the finite gain, so every conversion's error carries its static part with its sign; tests/test_sizing.py::test_held_error_is_the_residue_over_one_plus_a_beta and tests/test_predict_hand.py::test_held_error_is_the_residue_over_one_plus_a_beta hold it to \|r\|/(1 + A beta). Bench side: settle bench with full-scale residues; fault half_input_pair must fail spec:settle | probe-2: the stage's worst error at 18 ns is 111.1 uV at ff_cold and 65.5 uV at ss_hot, most of it the held error of -90.7 and -81.0 uV (doc/sizing-stage1.md). Settle bench and fault: not built, pending |
| R2 | the settle row must read where the next stage samples (38.0 ns) | a bench test that the read instant equals the next stage's PHI1E fall | not built: settle bench pending |
| R3 | the opamp ran open loop in PHI1; output reset and settle_mc | mc bench prints settle_error_pct per sample | not built: mc bench pending; see S1, S2 |
| R4 | no corner had slow devices with large capacitors | every row at the four locked corners (tt, ss_hot, ff_cold, tt_hot); the sizer evaluates each corner of specs/stage1.toml with that corner's tables, capacitor factor and rppd section; tests/test_spec.py holds the spec's corners equal to the lock; tests/test_size_run.py checks the worst-corner picks in both orders | the lock check passes; size-3: the settling envelope binds at tt_hot (0.0100 % against 0.0125 %), the margin at tt_hot (60.0 deg, predict-3); array_ratio at all four corners (so-10); the specification rows are still pending |
| R5 | the straddle row failed on numerical resolution | mc bench; a test of the straddle rule just past the resolution on both sides | not built: mc bench pending |
| R6 | one probe in a fully differential loop measures neither loop | benches/loop.sp: a voltage and a current probe in each output, driven in antiphase (pm_deg) and in phase (cm_pm_deg), gurpa/measure/loop_post.py (double injection); the output CMFB's sense ports sit behind the probes (F9); tests/test_loop_post.py runs the method on a fully differential two-pole model (tests/cases/loop_twopole_fd.sp) | the model: hand 71.00 deg at 37.249 MHz (differential) and 44.09 deg at 275.81 MHz (common mode), read 70.99 deg at 37.237 MHz and 44.10 deg at 275.72 MHz; one probe alone reads 104.1 deg, off both. so-7: pm_deg 76.97 to 85.37 deg, cm_pm_deg 85.52 to 92.73 deg at the four corners, rows met |
| R7 | opamp noise did not bound the Miller capacitor | the sizer checks the half circuit's noise at every candidate Miller capacitor (gurpa/sizing/opamp.py, _Evaluator.full); tests/test_sizing.py::test_first_stage_noise_is_the_thesis_eq_3_4 holds the first stage's term to kT gamma / (beta Cc) | size-3: noise 112.4 uVrms at tt_hot against 136.6 uVrms, not binding; the probe reads 120.6 uVrms (probe-2) and the model is 7.4 % low (gurpa:misses:noise_model_3pct) |
| R8 | the noise figure scattered and partly checked GURPA against itself | noise bench from the extracted sampling capacitance, >= 200 samples, 95 % half-width | not built: noise bench pending |
| R9 | the CI budget did not fit a 2-core machine | CI wall time and CPU-minutes in each closing note | ci-6: `make test` 62.4 s wall, 83.0 s user + 7.7 s sys = 1.51 CPU-min on 8 cores, against 100 CPU-min; pytest 116 passed; SIGNOFF OPEN with drc, lvs, pex, lock passing, spec and faults open (c2p_wire_3um, a listed miss) |
| R10 | the switch's device-limit row failed by construction | boot bench at four corners, worst edge of a full-scale step | not built: bootstrap_switch pending; see S3 |
| R11 | PSRR referred to the input could not be measured as written | psrr bench, amplifying phase | not built: psrr bench pending |
| R12 | behavioural SNDR from extracted weights had no random mismatch | behav bench with the kit's random draw added | not built: behav bench pending |

## Second review of the plan (issue 5, S1-S5)

Each case was checked against the plan and, where a block exists, with a probe; the rule goes to the part's
pending row and is listed here.

| id | case | check | result | rule for the part | status |
|---|---|---|---|---|---|
| S1 | uncancelled opamp offset makes settle_mc unreachable | probe-B: sigma(Vos) of an sg13_hv_nmos pair is 5.46 mV at 10u/0.45u and 1.69 mV at 40u/1u (A_VT 10.7 to 11.6 mV um); Vos/beta at beta = 0.45 exceeds 0.5 mV in 27 of 30 samples for both sizes; 3 sigma under 0.5 mV needs 75 uV, 20 400 um2 of gate per device (about 95 pF) | the case holds | as the plan decided after this review (architecture, section 7; design review S1, T1, T5): the base design keeps open-loop sampling, with the PHI1 reset of both opamp stages' outputs; the offset is a residue shift that the later stages' range takes; it counts in settle_mc and cancels in straddle; auto-zero in PHI1 is settle_mc attempts 2 and 3 | not built: rows gurpa:cells:cfcs_opamp, cfcs_stage1:spec:settle_mc, settle_offset |
| S2 | capacitors sized by kT/C fail settle_mc through mismatch alone | probe-A on the present array (8 + 8 units of 7 um x 7 um per side): sigma(C2/C1 - 1) = 0.0748 % (P), 0.0756 % (N), hand figure 0.0714 %; at Vin = +0.02 Vref, d = 1 the error -0.98 V * delta exceeds 0.5 mV in 13 (P) and 15 (N) of 30 samples | the case holds: \|delta\| < 0.051 % is 0.71 sigma; 3 sigma needs sigma(delta) <= 0.017 %, about 6 900 um2 of MIM per capacitor, 570 units of 49 um2 in all, about 44 000 um2 of array at the present 8.8 um pitch, over the 40 000 um2 area row | as the plan decided after this review (architecture, section 6; design review S2, T5): the sizer sizes by kT/C and CFCS matching, does not size for settle_mc, prints the capacitance, area and current that settle_mc would need and predicts settle_mc with both terms; three attempts are recorded in doc/settle-mc-attempts.md and the row stays printed unmet with its best figure; the project's row settle_dyn gates the settling part under mismatch | not built: rows gurpa:sizing:capacitors, cfcs_stage1:spec:settle_mc, settle_dyn |
| S3 | resetting VS in the gap leaves the old charge on C1 and C2, so the boosted switch is overstressed | reading of the plan's clocking: at the end of PHI2 the bottom plates hold the stage output (C1) and a reference (C2), each within CM +/- 0.5 V per side; at the PHI1 edge they pull VS to that level, as the case says, though through the residue and reference rather than the old sample | the case holds | the boot bench loads VS with the extracted cfcs_network clocked through full cycles; the boost is bounded for a 1 V difference between the gate's input side and VS, or the bottom plates are reset before the gate rises | not built: bootstrap_switch:* |
| S4 | sampling linearity is never measured through the stage's own PHI1 switches | reading of the plan: boot.sfdr_db loads the switch with capacitance only | the case holds for the plan | boot.sfdr_db is measured on the charge held by C1 and C2 behind the extracted PHI1 switches, at every corner; the PHI1 switches are boosted if 74 dB needs it | not built: bootstrap_switch:* and gurpa:sizing:switches |
| S5 | with a fixed load, the PHI1 reset removes the worst step from the settle bench | reading of the plan: the next stage's capacitors return at PHI2 holding its previous residue and reference, not the reset level | the case holds | settle and mc connect the load through switches clocked as the next stage's PHI1 and PHI1E, and keep the previous charge on those capacitors until they reconnect | not built: cfcs_stage1:spec:settle, settle_mc |

## Own findings

| id | finding | test or run that covers it | last result |
|---|---|---|---|
| F1 | The first array routing (Metal5 wires in channels between the columns) coupled the C1 and C2 bottom plates of side P unequally to their summing node: C(C1BP, TOPP) = 6.713 fF, C(C2BP, TOPP) = 6.985 fF (pex-1), a systematic C2/C1 error of 0.045 % by the ratio bench's definition (100 (C2P/C1P - 1) with the units' 596.96 fF: 603.945 / 603.673 fF), against 0.051 % for the whole settle row at Vin = +0.02 Vref. That routing was never committed: pex-1 ran on a working tree that no commit holds (the first commit, 21f058c, already has the Metal4 wires), so its figures cannot be rerun from the history. The wires now run on Metal4 under the plates, symmetric about each column's centre line; the area fell from 6900.6 um2 to 6134.0 um2 (so-1), and to 6059.1 um2 once every shape lies inside the boundary (so-2, issue 7). | the project's row array_ratio in signoff/cfcs_stage1.toml: the ratio bench (gurpa/measure/caparray_ratio.py) on the extracted array at every corner, at most 0.005 %; its hand check in tests/test_caparray_ratio.py | pex-2: C(C1BP, TOPP) = 5.974 fF, C(C2BP, TOPP) = 5.982 fF; C(C1BN, TOPN) = C(C2BN, TOPN) = 6.294 fF. so-1 and so-2: array_ratio 0.00122 % (ss_hot) to 0.00147 % (ff_cold), pass |
| F2 | The summing nodes carry unequal wiring to VSS: C(TOPP, VSS) = 18.19 fF, C(TOPN, VSS) = 13.46 fF, and C(TOPP, TOPN) = 7.93 fF (pex-2); the P columns include the two next to the dummy columns. At the plan's beta = 0.45 (about 1.3 pF on each summing node) the two feedback factors differ by about 0.4 %, which moves the finite-gain error 1/(A beta) (0.040 % at 75 dB) by about 0.4 % of itself. Noted; no row is affected. | signoff pex of cfcs_caparray | pex-2 figures above; the same to 0.01 fF in so-2 |
| F3 | A fault draw on the array (issue 7) wrote one netlist unit 7.5 um wide against 7 um drawn. signoff passed it: lvs compares sizes within 1 % after merging parallel devices, and the C1P total moved by 0.89 %. | tests/test_layout.py::test_netlist_units_equal_drawn_units: for designs/stage1.toml and tests/cases/caparray_4_12.toml, the netlist's cap_cmim lines and the GDS's MIM boxes agree unit by unit in (top net, bottom net, w, l), exact in nm (the 5 um x 6 um case catches a swapped w and l); pytest in CI | fails on a writer that gives one unit w=7.5u (both designs) and on one that swaps w and l (caparray_4_12); passes on the product |
| F4 | The same draw made one C2P Metal4 wire 3 um longer at its top end than its mirror. array_ratio moved from 0.00133 % to 0.00327 % at tt, inside its 0.005 % row. No own check compares wire lengths. | fault c2p_wire_3um (tests/faults/c2p_wire_3um.patch) in signoff/cfcs_stage1.toml, expected to fail spec:array_ratio; listed as a miss (gurpa:misses:c2p_wire_3um, cfcs_stage1:faults:c2p_wire_3um) | fault-c2p: not caught; array_ratio 0.00327 % (tt), 0.00298 % (ss_hot), 0.00362 % (ff_cold), 0.00362 % (tt_hot), against 0.00133, 0.00122, 0.00147, 0.00147 % clean. In copies that were not kept, the same plant at 3.47 um read 0.00498 % and at 3.52 um 0.00506 % (ff_cold): the row catches the wire from about 3.5 um. The figure is not linear in the length: it rises where the wire end crosses the 0.6 um row gap, and stays at 0.00612 % from 4.9 to 6.0 um. |

| F5 | The sizer's first array, 10 + 10 units of 8 um in 5 rows x 8 columns, missed array_ratio: 0.0107 % to 0.0130 % against the 0.005 % row (so-3). An odd row count puts unequal numbers of C1 and C2 units in a column. | gurpa/sizing/caps.py arrangement: rows even, so each column alternates C1 and C2; tests/test_sizing.py::test_arrangement_rows_are_even_or_none | so-4, the 10 x 4 array of size-1: array_ratio 0.00272 % (tt), 0.00250 % (ss_hot), 0.00300 % (ff_cold), 0.00300 % (tt_hot), pass; so-5, the 8 x 8 array of size-2: 0.00211 % to 0.00233 %, pass; drc, lvs, pex pass in both |
| F6 | The plan's risk figure (architecture, section 15: hv NMOS fT 3.3 GHz at L 0.45 um, mos_ss, 125 C, gm/ID 12) matches the intrinsic-only cgg. With the total Cgg of the tables, fT is 1.72 GHz there: at L 0.45 um the overlaps are about as large as the intrinsic part (8.3 fF intrinsic, 7.6 fF overlap, 16.0 fF total in one run). | the tables store the total Cgg from an AC gate current (gurpa/tables.py); tests/test_tables.py compares cgg_gm with a separate AC deck within 5 % | tables-1; the sizer uses the tables' figure; the plan's text is not changed here |
| F7 | An infeasible specification was reported by the first row that missed in a fixed order, noise first: with the supply row at 0.2 mA the sizer said "noise: no Miller capacitor meets 136.6 uVrms; kT/C alone is 136.1 uVrms", the smallest arrays' miss, although every array from Cs 1.29 pF up meets noise and misses settling. | gurpa/sizing/size.py infeasible: the row nearest to being met (settle, then phase margin, then noise) and its best value over every array and set tried; tests/test_size_run.py::test_supply_0p2ma_names_settle_or_phase_margin (written first as a strict expected failure on the old ranking); tests/test_sizing.py::test_infeasible_names_the_nearest_row_and_its_best_value_in_both_orders | at 0.2 mA: "settle: best 3.3875 % against the share 0.0125 % within 0.20 mA" |
| F8 | The solver held the Miller capacitor at its noise bound, so its result was not monotone in the noise row (150 against 151 uVrms on the sized array and set of size-2) | the Miller capacitor is a search variable over candidates of beta gm1 C_L / gm2 (gurpa/sizing/opamp.py); tests/test_size_run.py::test_noise_151_on_the_sized_array_and_set_is_no_larger and ::test_noise_151_gives_no_larger_area | closed: both pass at size-3; the listed miss gurpa:misses:solve_cc_at_bound is gone |

| F9 | The output CMFB sensed VOUTP and VOUTN inside cfcs_opamp; the loop bench's probes sit at the cell's outputs, so that loop closed ahead of them and T_cm held only the common-mode path through C1 and the input pair | the sense resistors end on the ports SENSEP and SENSEN, which the bench (and the stage) join to the outputs behind the probes; tests/test_opamp_netlist.py::test_cmfb_senses_and_outputs; tests/test_benches.py::test_loop_references_and_feedback | sim-1, so-6 and so-7: cm_pm_deg measured at every corner |
| F10 | The sense node CMS (RS/2 = 219 kohm with the CMFB2 pair's gate) put a pole near the common-mode crossover: cm_pm_deg 54.3 deg at 17.1 MHz, schematic, tt, a prototype run of this issue (not kept) | gurpa/sizing/bias.py: a cap_cmim across each sense resistor, twice the pair's Cgg (66.9 fF) | prototype with 98.6 fF: 96.2 deg; sim-1 with 66.9 fF: 88.4 to 95.2 deg; so-6 extracted: 81.9 to 90.1 deg; so-7: 85.5 to 92.7 deg |
| F11 | The tables stopped at VSB 1.0 V; a transmission gate at the output swing needs up to 2.05 V | gurpa/tables.py: VSB 0, 0.5, 1.0, 2.0 V (108 decks: 42.9 s wall on 6 jobs, 3.65 CPU-min); the switch sizer counts a device off beyond 2.0 V; tests/test_bias.py compares the tables' R_on of the drawn s_fb devices with ngspice at ss_hot, 1.5 V | NMOS 242.3 against 237.9 ohm (1.8 % high), PMOS 502.9 against 534.4 ohm (6.3 % low, the linear step from 1.0 V to 2.0 V); bound 10 % |
| F12 | A bent rhigh reads different lengths in signoff's LVS (each bend adds 2w + ps) and in the extracted netlist (the model adds 2 weff/1.85 + ps): 1.9 % apart at b = 5, so no stripe length met the 1 % LVS limit and the design's value together; the PCell drew pSD and EXTBlock notches at ps 0.4 to 0.6 um with b = 3, 5, 7 | RS drawn as 12 straight rhigh segments in series (gurpa/layout/opamp_gds.py); signoff's help names the trap (a bent resistor that no PCell drew) | so-6: lvs passes; the segments sum to 134.16 um against 135.23 um (0.79 %); the extracted RS simulates 438.26 kohm against 438.21 kohm designed |
| F13 | The sizer's phase margin read 8.9 to 12.4 deg under the extracted one (so-7) | the loop gain of the half circuit measured at the output as the loop bench measures it (halfcircuit.loop_tian), with the PHI2 gates' capacitance (run sw-c); tests/test_sizing.py::test_phase_margin_against_hand | so-10 against predict-3: 1.35, 2.21, 2.19 and 2.36 deg optimistic at tt, ss_hot, ff_cold, tt_hot, within the 3 deg goal; on the schematic (sim-2, a design of the resize's search) within 0.3 deg |
| F14 | The sizer's area model gave the opamp 3,689 um2 against 6,840.9 um2 drawn (so-7) | gurpa.sizing.area.opamp_area_m2 rebuilds the generator's rows and router from the design; tests/test_layout_opamp.py::test_area holds the drawn box to it, tests/test_area_opamp.py on three resized cases | so-10: 11,476 um2 drawn, the model's box equal to it; the search still ranks devices on their footprint sum (2,973 um2), listed under the area row |

## Fourth reading of the plan (U1-U3, V1-V3)

| id | finding | test or run that covers it | last result |
|---|---|---|---|
| U1 | The settling model read the error 4 to 5x low: a left-half-plane zero at the crossover leaves a doublet that a pole sum cannot hold | the closed loop's modes summed by residues (gurpa/sizing/halfcircuit.py); Rz a search variable chosen by the envelope; tests/test_sizing.py::test_doublet_slow_term_against_hand; tests/test_settle_model_probe.py against probe-2 | probe-2 against predict: 1.15 to 1.34 at tt, ff_cold and tt_hot, 1.62 and 2.37 at ss_hot (gurpa:misses:settle_model_ss_hot); the resized stage settles to 0.0056 % at worst in the probe |
| U2 | Slewing assumed a 2 V step at the output | a slewing segment from the PHI1 reset with the pair at its branch current, its state handed to the linear loop; the next stage's load from 0 V and from the opposite residue | the closed form and the time-stepped macro-model agree within 0.1 % (size-3); the probe's slewing time 1.05 to 2.17 ns against the segment's end 1.07 to 1.41 ns (doc/sizing-stage1.md) |
| U3 | The settle_mc prediction was untested | gurpa.sizing.predict.mc_terms; tests/test_predict_mc.py: the sized design's terms against the hand formulas, and the pick of the binding term with each term the larger | passes; 0.622 % predicted for the resized stage, the offset binding |
| V1 | The model and its probe loaded the output through one switch | the next stage behind its bottom-plate switch and its PHI1E gate, at their bounds per corner (gurpa/sizing/network.py); the probe with that gate at its bound and at 1 mohm; the sizer takes the worse | probe-2 at ss_hot: 51.4 uV at the bound against 65.5 uV at 1 mohm at 18 ns |
| V2 | The noise model read the probe low and left out the PHI2 gates | the Lyapunov noise of the half circuit with both PHI2 gates; tests/test_sizing.py::test_switch_noise_on_its_own_is_kt_over_c | probe-2 at tt_hot: 111.7 uVrms modelled against 120.6 uVrms, 7.4 % low (gurpa:misses:noise_model_3pct); the PHI2 gates give 3 % of the probe's amplified noise power |
| V3 | Time-stepping every point of the grid broke the 10 s sizing budget | the closed form on the grid, the time-stepped macro-model on the search's best point only; `make bench` | bench-1: 8.65 s CPU per run on average |

## Review of the capacitor array (issue 7)

A review of the landed array (a clean-clone CI run, a read of every test and check, a draw of five planted layout
faults) gave the findings below. Each mend has a test that fails when the mend is taken out again (a mutation run
in the working tree, restored after it); the last column names it.

| finding | mend | test that fails without the mend |
|---|---|---|
| the ratio bench's missing-netlist case lacked the header too, so the header check failed first | one defect per case: header present and netlist missing; netlist present and header missing | tests/test_caparray_ratio.py::test_missing_netlist_fails (netlist check deleted: FileNotFoundError, no MeasureError); ::test_missing_header_fails (header check deleted) |
| no test reached the guard ring's Metal1 rule | fixture ring "m1_gap": p+ ring and contacts closed, Metal1 cut | tests/test_guard_ring.py::test_ring_faults_fail[m1_gap] (Metal1 rule deleted) |
| a ring labelled VSS and TOPP passed | the ring's net must carry VSS alone | tests/test_guard_ring.py::test_ring_shorted_to_topp_fails (rule deleted) |
| common_centroid's not-a-rectangle and unknown-net branches and nets through vias were untested; test_assignment tested its own fixture | the fixture draws the product's placement and net table (gurpa.placement), with every net joined through Via4, Via3, TopVia2 and one label per net; test_assignment replaced | tests/test_common_centroid.py::test_unit_not_a_rectangle_fails, ::test_unit_of_unknown_net_fails, ::test_nets_reach_the_plates_through_vias (each line deleted in turn; Via4 or TopVia2 taken out of the connectivity: 16 tests fail); ::test_fixture_draws_the_product_pattern (the fixture's old pattern back: 11 tests fail) |
| a label on no shape was dropped with no message | a FAIL line in both checks, with the label, layer and place | test_label_faults_fail[label_on_no_shape] in tests/test_guard_ring.py and tests/test_common_centroid.py |
| tests/test_netlist.py counted the header comment with the units | it counts instance lines only | tests/test_netlist.py::test_write (a writer that drops one unit and names cap_cmim on one more comment line) |
| a length of nan or inf raised ValueError or OverflowError | DesignError naming file, key and 'must be a finite SI float' | tests/test_design.py::test_non_finite_length, 6 cases (the rule deleted) |
| the unit-width minimum of the wiring was checked in the layout generator | the loader refuses unit_w under 1.5 um (gurpa.design.UNIT_MIN_W_M); the generator's check is gone; a test holds the generator's constants to that figure | tests/test_design.py::test_unit_width_minimum_of_the_wiring_just_past (1.495 um fails, 1.5 um loads); tests/test_layout.py::test_unit_min_width_is_the_generators (WIRE_SPACE = 400 nm: 1900 != 1500) |
| the ratio bench assumed XDUT's port order | it reads the order from the extracted .subckt line (continuation lines joined) and fails on ports other than gurpa.placement.PORTS | tests/test_caparray_ratio.py::test_hand_check_with_ngspice[caparray_ratio_case_ports.spice] and ::test_ports_read_from_the_subckt_line (fixed order back); ::test_port_mismatch_fails (8 cases, one of them a .subckt line with no name, which raised IndexError before commit 6eea16a), ::test_port_mismatch_fails_the_run |
| the checks named nets by label text: two unconnected pieces with one label counted as one net | nets are the extraction's connected clusters; one label on two or more unconnected pieces fails, and so does a net with two texts (a short) | test_label_faults_fail[one_label_two_pieces] and [short] in tests/test_guard_ring.py and tests/test_common_centroid.py |
| four Metal1-TopMetal1 stacks put TopMetal1 outside the ring and the boundary; signoff read 6134.0 um2 against 6049.6 um2 inside it | Metal1-Metal5 stacks inside the dummy corner columns' Metal5 extensions, a Metal1 wire to the ring; the boundary is the bounding box of every shape (the ptap1's pSD, 0.03 um beyond its Activ, sets it) | tests/test_layout.py::test_boundary_encloses_every_shape (the previous generator: boundary (-12.48, -18.78; 81.08, 45.88) um, shapes to (-12.51, -19.21; 81.11, 46.31) um). so-2: area 6059.1 um2; drc, lvs, pex, no_guard_ring pass |
| stale or untraceable records | signoff/pending's area row (so-2); R4; R9 (ci-6, on a named commit); F1 (never committed; 0.045 %); designs/stage1.toml names C1P 602.93 fF and C1N 603.25 fF; the README states what is built and what is not; the pending rows of cfcs_opamp, the capacitor sizer and settle_mc follow the plan's second round; the project's own rows settle_dyn, settle_offset and vgs_stage are written in signoff/cfcs_stage1.toml and stand open | records; no test |
| placement in the layout package, the net table written three times, the port order twice, two modules named caparray.py, gurpa build writing SPICE only | gurpa/placement.py holds the cell name, port order, net table and placement; the writers are gurpa/netlist/caparray_spice.py and gurpa/layout/caparray_gds.py; the checks, the fixture and the ratio bench take the table and ports from gurpa.placement; `gurpa build` says that it writes SPICE only and that `make layout` writes the GDS | structure; the suite passes on it |
| survivors of the fault draw | F3 and F4 above | F3: test_netlist_units_equal_drawn_units; F4: a listed miss |
