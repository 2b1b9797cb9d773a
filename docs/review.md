# Review table

One row per finding of the plan's design review (R1-R12, 2026-12-20), then the cases of the second review of
the plan (issue 5, S1-S5), then the project's own findings (F1 on). Each row names the test or run that covers
it and its last result. A part that is not built says so; its pending row is in `signoff/pending`.

Runs named below:

| run | what | when |
|---|---|---|
| ci-3 | `.ci/run` on a clean clone of main, commit "Design header: capacitance from the model and the ratio bench; review row F2", 8 cores, empty HOME | 2026-12-20 |
| pex-1 | `signoff run signoff/cfcs_stage1.toml --only drc,lvs,pex` on the first array routing (Metal5 wires in channels between columns), in a working tree that was never committed | 2026-12-20 |
| pex-2 | the same on the present routing (Metal4 wires under the plates) | 2026-12-20 |
| so-1 | `signoff run signoff/cfcs_stage1.toml` with the ratio bench at the four corners | 2026-12-20 |
| probe-A | `make -C benches/probes caparray-mismatch`: C2/C1 of `cfcs_caparray`, tt 27 C, cap_typ_mismatch, 30 seeds | 2026-12-20 |
| probe-B | `make -C benches/probes hv-nmos-offset`: sg13_hv_nmos pair offset, tt 27 C, mos_tt_mismatch, 30 seeds | 2026-12-20 |

## Design review of the plan (R1-R12)

| id | finding | test or run that covers it | last result |
|---|---|---|---|
| R1 | settle tested only small residues; the sizer must budget the static error \|r\|/(A*beta) | settle bench with full-scale residues; fault half_input_pair must fail spec:settle | not built: settle bench, sizer and fault are pending |
| R2 | the settle row must read where the next stage samples (38.0 ns) | a bench test that the read instant equals the next stage's PHI1E fall | not built: settle bench pending |
| R3 | the opamp ran open loop in PHI1; output reset and settle_mc | mc bench prints settle_error_pct per sample | not built: mc bench pending; see S1, S2 |
| R4 | no corner had slow devices with large capacitors | every row at the four locked corners (tt, ss_hot, ff_cold, tt_hot) | the lock check passes (the corners are the locked ones); one row is simulated so far, the project's array_ratio, at all four corners (so-1; see F1); every specification row is still pending |
| R5 | the straddle row failed on numerical resolution | mc bench; a test of the straddle rule just past the resolution on both sides | not built: mc bench pending |
| R6 | one probe in a fully differential loop measures neither loop | loop bench with probes in both outputs; a test on a two-pole model | not built: loop bench pending |
| R7 | opamp noise did not bound the Miller capacitor | sizer test at one point against the hand formula | not built: opamp sizer pending (issue 3) |
| R8 | the noise figure scattered and partly checked GURPA against itself | noise bench from the extracted sampling capacitance, >= 200 samples, 95 % half-width | not built: noise bench pending |
| R9 | the CI budget did not fit a 2-core machine | CI wall time and CPU-minutes in each closing note | ci-3: 31.2 s wall, 45.0 CPU-s (0.75 CPU-min) for `make test` on 8 cores, against 100 CPU-min |
| R10 | the switch's device-limit row failed by construction | boot bench at four corners, worst edge of a full-scale step | not built: bootstrap_switch pending; see S3 |
| R11 | PSRR referred to the input could not be measured as written | psrr bench, amplifying phase | not built: psrr bench pending |
| R12 | behavioural SNDR from extracted weights had no random mismatch | behav bench with the kit's random draw added | not built: behav bench pending |

## Second review of the plan (issue 5, S1-S5)

Each case was checked against the plan and, where a block exists, with a probe; the rule goes to the part's
pending row and is listed here.

| id | case | check | result | rule for the part | status |
|---|---|---|---|---|---|
| S1 | uncancelled opamp offset makes settle_mc unreachable | probe-B: sigma(Vos) of an sg13_hv_nmos pair is 5.46 mV at 10u/0.45u and 1.69 mV at 40u/1u (A_VT 10.7 to 11.6 mV um); Vos/beta at beta = 0.45 exceeds 0.5 mV in 27 of 30 samples for both sizes; 3 sigma under 0.5 mV needs 75 uV, 20 400 um2 of gate per device (about 95 pF) | the case holds | cfcs_opamp and cfcs_network cancel the opamp offset (auto-zero in PHI1, for example); its noise, loop stability and residual offset are budgeted against the rows | not built: in the rows gurpa:cells:cfcs_opamp and cfcs_stage1:spec:settle_mc |
| S2 | capacitors sized by kT/C fail settle_mc through mismatch alone | probe-A on the present array (8 + 8 units of 7 um x 7 um per side): sigma(C2/C1 - 1) = 0.0748 % (P), 0.0756 % (N), hand figure 0.0714 %; at Vin = +0.02 Vref, d = 1 the error -0.98 V * delta exceeds 0.5 mV in 13 (P) and 15 (N) of 30 samples | the case holds: \|delta\| < 0.051 % is 0.71 sigma; 3 sigma needs sigma(delta) <= 0.017 %, about 6 900 um2 of MIM per capacitor, 570 units of 49 um2 in all, about 44 000 um2 of array at the present 8.8 um pitch, over the 40 000 um2 area row | the capacitor sizer takes settle_mc as a third constraint beside kT/C and matching, leaving room for gain and settling errors, and reports when it cannot be met in the area (then trimming or calibration is a plan change) | still open: settle_mc and area conflict for untrimmed capacitors; rows gurpa:sizing:capacitors and cfcs_stage1:spec:settle_mc |
| S3 | resetting VS in the gap leaves the old charge on C1 and C2, so the boosted switch is overstressed | reading of the plan's clocking: at the end of PHI2 the bottom plates hold the stage output (C1) and a reference (C2), each within CM +/- 0.5 V per side; at the PHI1 edge they pull VS to that level, as the case says, though through the residue and reference rather than the old sample | the case holds | the boot bench loads VS with the extracted cfcs_network clocked through full cycles; the boost is bounded for a 1 V difference between the gate's input side and VS, or the bottom plates are reset before the gate rises | not built: bootstrap_switch:* |
| S4 | sampling linearity is never measured through the stage's own PHI1 switches | reading of the plan: boot.sfdr_db loads the switch with capacitance only | the case holds for the plan | boot.sfdr_db is measured on the charge held by C1 and C2 behind the extracted PHI1 switches, at every corner; the PHI1 switches are boosted if 74 dB needs it | not built: bootstrap_switch:* and gurpa:sizing:switches |
| S5 | with a fixed load, the PHI1 reset removes the worst step from the settle bench | reading of the plan: the next stage's capacitors return at PHI2 holding its previous residue and reference, not the reset level | the case holds | settle and mc connect the load through switches clocked as the next stage's PHI1 and PHI1E, and keep the previous charge on those capacitors until they reconnect | not built: cfcs_stage1:spec:settle, settle_mc |

## Own findings

| id | finding | test or run that covers it | last result |
|---|---|---|---|
| F1 | The first array routing (Metal5 wires in channels between the columns) coupled the C1 and C2 bottom plates of side P unequally to their summing node: C(C1BP, TOPP) = 6.713 fF, C(C2BP, TOPP) = 6.985 fF (pex-1), a systematic C2/C1 error of 0.045 % by the ratio bench's definition (100 (C2P/C1P - 1) with the units' 596.96 fF: 603.945 / 603.673 fF), against 0.051 % for the whole settle row at Vin = +0.02 Vref. That routing was never committed: pex-1 ran on a working tree that no commit holds (the first commit, 21f058c, already has the Metal4 wires), so its figures cannot be rerun from the history. The wires now run on Metal4 under the plates, symmetric about each column's centre line; the area fell from 6900.6 um2 to 6134.0 um2. | the project's row array_ratio in signoff/cfcs_stage1.toml: the ratio bench (gurpa/measure/caparray_ratio.py) on the extracted array at every corner, at most 0.005 %; its hand check in tests/test_caparray_ratio.py | pex-2: C(C1BP, TOPP) = 5.974 fF, C(C2BP, TOPP) = 5.982 fF; C(C1BN, TOPN) = C(C2BN, TOPN) = 6.294 fF. so-1: array_ratio 0.00122 % to 0.00147 % (worst ff_cold), pass |
| F2 | The summing nodes carry unequal wiring to VSS: C(TOPP, VSS) = 18.19 fF, C(TOPN, VSS) = 13.46 fF, and C(TOPP, TOPN) = 7.93 fF (pex-2); the P columns include the two next to the dummy columns. At the plan's beta = 0.45 (about 1.3 pF on each summing node) the two feedback factors differ by about 0.4 %, which moves the finite-gain error 1/(A beta) (0.040 % at 75 dB) by about 0.4 % of itself. Noted; no row is affected. | signoff pex of cfcs_caparray | pex-2 figures above |
