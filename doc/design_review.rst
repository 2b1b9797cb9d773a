Review table
============

Every finding against the plan and against the project's own design has one row here. The row gives the failing
case, its severity, the fix (or the reason there is none) and the test or run that covers it with its last result.
Runs are defined in the run list at the end. A part that is not built names its row of signoff/pending.

The plan is *GURPA: architecture*, cited by section. Its findings are cited from *Design review of the plan* as
"Design review of the plan, R1" and so on, the project's own findings as F1 to F14, the findings of the
capacitor array's review as A1 to A14, and those of the opamp and sizer's review as B1 to B10.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Severity
     - Meaning
   * - high
     - A specification row would be missed, or would pass or fail falsely.
   * - medium
     - A prediction, figure or check would be wrong while a row still catches the fault.
   * - low
     - A record, budget or structure, or an effect far inside every limit.

Design review of the plan
-------------------------

Every finding of *Design review of the plan* changed the plan, and none eased a requirement.

First round (R1-R12)
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - R1
     - The settle bench tested only small residues, so the fault half_input_pair passed.
     - high
     - Settle runs full-scale residues and a comparator-error conversion. The sizer's half circuit holds the
       held error \|r\| / (1 + A beta) with its sign (gurpa/sizing/halfcircuit.py).
     - The settle bench runs p098, n098, p002, n002 and p005 on the extracted stage (doc/stage1.md): settle
       0.0088 to 0.0235 %, met at every corner (so-12). The fault half_input_pair is caught at ss_hot (0.0331 %),
       drop_c1_unit at every corner (1.76 to 1.80 %).
   * - R2
     - The settle row was read at 38.0 ns, after the next stage had sampled at 37.5 ns. The delivered error is
       1.42 times the printed one.
     - high
     - The clocking is moved so that the next stage samples at 38.0 ns, where the row reads.
     - The settle bench finds PHI2's rise and the next stage's PHI1E fall in each run's waveform and fails
       unless it reads at both, within 1 ps; tests/test_settle.py::test_clock_off_by_one_edge_fails shifts each
       edge by 0.5 ns and sees the bench fail, and test_read_instant_is_the_next_stage_sampling_edge holds the
       instant to the clock definition. Both pass.
   * - R3
     - The opamp ran open loop in PHI1, so any offset over 0.43 mV rails the output and PHI2 starts from triode.
     - high
     - In PHI1 cfcs_opamp shorts the outputs (MSO) and X (MSX). The row settle_mc reads each mismatch sample.
     - tests/test_opamp_netlist.py::test_phi1_reset_shorts_x_and_the_outputs passes, and the extracted stage
       takes the reset from its PHI1 port (so-12). The mc bench is not built (cfcs_stage1:spec:settle_mc), see
       S1 and S2.
   * - R4
     - No corner had slow devices with large capacitors. At ss, 125 C, 3.0 V and cap wcs a design at 8.3 tau
       gets 6.8 tau (0.11 %).
     - high
     - Four locked corners (tt, ss_hot, ff_cold, tt_hot). The sizer takes each corner's tables, capacitor factor
       and rppd section.
     - tests/test_spec.py holds the corners to the lock and tests/test_size_run.py the worst-corner picks in
       both orders. In size-3 and predict-3 the envelope (0.0100 % against 0.0125 %) and the margin (60.0 deg)
       bind at tt_hot. On the extracted stage ss_hot is the settle row's worst corner, 0.0235 % (so-12).
   * - R5
     - The straddle row failed on numerical resolution, with a 54 % to 93 % chance that one fixed-seed sample
       fails for reasons other than the capacitors.
     - high
     - mc holds PHI2 long at reltol 1e-7, and a sample under the stated resolution is undecided and counts as
       not straddling.
     - Not built (cfcs_stage1:spec:straddle), neither the mc bench nor the test of the rule just past the
       resolution.
   * - R6
     - One probe in a fully differential loop measures a mix of the differential and common-mode loops.
     - high
     - benches/loop.sp has a voltage and a current probe in each output, driven in antiphase (pm_deg) and in
       phase (cm_pm_deg), with gurpa/measure/loop_post.py forming each loop gain. The CMFB senses behind the
       probes (F9).
     - tests/test_loop_post.py on a two-pole model passes (figures below). so-10 reads pm_deg 57.62 to 65.38 deg
       and cm_pm_deg 76.39 to 83.53 deg, rows met.
   * - R7
     - Opamp noise did not bound the Miller capacitor. The area objective takes Cc of 0.1 to 0.25 pF, which gives
       180 to 290 uVrms at 125 C.
     - high
     - The sizer checks the half circuit's noise at every candidate Cc (gurpa/sizing/opamp.py, _Evaluator.full).
     - tests/test_sizing.py::test_first_stage_noise_is_the_thesis_eq_3_4 passes. size-3 gives 112.4 uVrms at tt_hot
       against 136.6 uVrms, not binding, and probe-2 reads 120.6 uVrms (gurpa:misses:noise_model_3pct).
   * - R8
     - The noise figure scattered 9 % at 60 samples and was sized from GURPA's own capacitance.
     - high
     - trnoise is sized from the extracted sampling capacitance, with at least 200 samples and the 95 %
       half-width printed. The sizer's target keeps that half-width (136.6 uVrms).
     - Not built (cfcs_stage1:spec:noise).
   * - R9
     - The plan's ceilings added to about 300 CPU-min, 150 min on a 2-core machine against the 60-minute limit.
     - low
     - The budget is in CPU-minutes, at most 100 for the whole CI run (architecture, section 13).
     - ci-6 took 1.51 CPU-min and ci-10 6.41 CPU-min (163.7 s wall on 8 cores).
   * - R10
     - The switch's device-limit row failed by construction, with Vgd near 4 V at the PHI1 edge.
     - high
     - The boost is bounded below VDD and VS is reset in the gap (architecture, section 7).
     - Not built (bootstrap_switch:\*), see S3.
   * - R11
     - PSRR referred to the input cannot be measured, because in PHI2 the input reaches the output only through
       open switches.
     - high
     - PSRR is the stage gain of 2 over the VDD-to-output gain in the amplifying phase.
     - Not built: a stretch row, listed with gurpa:views:datasheet (see U5).
   * - R12
     - The behavioural SNDR from extracted weights had no random mismatch, so it read high.
     - high
     - The kit's random mismatch draw is added to the extracted weights.
     - Not built (gurpa:behav:extracted_weights).

The two-pole model of R6 (tests/cases/loop_twopole_fd.sp) has 71.00 deg at 37.249 MHz in the differential loop and
44.09 deg at 275.81 MHz in the common-mode loop in closed form. The bench's method reads 70.99 deg at 37.237 MHz and
44.10 deg at 275.72 MHz, while one probe alone reads 104.1 deg.

Second review of the plan (S1-S5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, last result
   * - S1
     - An uncancelled opamp offset puts settle_mc out of reach. In probe-B, Vos/beta exceeds 0.5 mV in 27 of 30
       samples.
     - high
     - None in the base design, which keeps open-loop sampling with the PHI1 reset (architecture, section 7).
       The offset counts in settle_mc and cancels in straddle, and auto-zero is settle_mc attempts 2 and 3.
     - gurpa predict gives 0.623 % with the offset binding (size-3). Run mc-1 (the mc bench's full form, 30
       samples on the extracted stage) reads settle_error_pct from 0.0083 to 0.8727 %, 29 of 30 over
       the row, the offset's shift of the residue (doc/settle-mc-attempts.md, attempt 1).
       cfcs_stage1:spec:settle_mc stands open.
   * - S2
     - Capacitors sized by kT/C fail settle_mc through mismatch alone. In probe-A the error exceeds 0.5 mV in 13
       (P) and 15 (N) of 30 samples.
     - high
     - None by sizing (architecture, section 6). The sizer prints the capacitance, area and current settle_mc
       would need, and the row stays unmet after three attempts, while the own row settle_dyn gates settling.
     - size-3 needs sigma(Delta) 0.0226 %, or 32527 um2 of array, from the capacitors alone
       (doc/sizing-stage1.md). In mc-1 the capacitors' part D_s has a sigma of 199 uV over the 30 samples,
       and D_s of seeds 2 and 5 lies within 4 uV of the first-order charge-transfer value from the kit's drawn
       capacitor scales of the same samples (run dcheck-1). settle_dyn holds in every sample (worst
       0.01387 %). Attempt 1 is recorded; attempts 2 and 3 are not run (cfcs_stage1:spec:settle_mc).
   * - S3
     - Resetting VS in the gap does not protect the boosted switch, because the bottom plates still hold the
       residue and a reference and pull VS there.
     - high
     - The boot bench loads VS with the extracted cfcs_network through whole cycles. The boost is bounded for a
       1 V difference, or the bottom plates are reset in the gap.
     - Not built (bootstrap_switch:\*).
   * - S4
     - Sampling linearity is not measured through the stage's own PHI1 switches. A tau of 1 ns varying 30 % over
       the swing gives about -57 dB third harmonic.
     - high
     - boot.sfdr_db is read on the charge behind the extracted PHI1 bottom-plate switches at every corner, and
       those switches are boosted if 74 dB needs it.
     - Not built. The switch stands under bootstrap_switch:\*; the PHI1 bottom-plate switches are sized
       (R_on C1 <= 1 ns, transmission gates), and whether they are boosted is the boot bench's to decide.
   * - S5
     - A fixed load lets the PHI1 reset hide the worst step, as the next stage's capacitors return holding the
       previous residue.
     - high
     - The settle and mc benches load the stage with the next stage's network behind switches clocked as its PHI1 and
       PHI1E, keeping their charge (W1).
     - The settle bench loads the extracted stage this way, from the opposite residue in its short form and
       from both predecessors in its full form (doc/stage1.md); so-12 meets the row. The mc bench is not built
       (cfcs_stage1:spec:settle_mc).

probe-B reads sigma(Vos) of an sg13_hv_nmos pair as 5.46 mV at 10u/0.45u and 1.69 mV at 40u/1u (A_VT 10.7 to
11.6 mV um). Three sigma under 0.5 mV at the output needs sigma(Vos) of 75 uV, about 20 400 um2 of gate per device.

probe-A reads sigma(C2/C1 - 1) as 0.0748 % (P) and 0.0756 % (N) on 8 + 8 units of 7 um x 7 um per side, against
0.0714 % from the kit's mismatch coefficient and the unit count. The settle row allows \|delta\| < 0.051 % at Vin = +0.02 Vref, which is 0.71 sigma. Three sigma
needs sigma(delta) <= 0.017 %, about 44 000 um2 of array at that array's 8.8 um pitch, over the 40 000 um2 area
row.

Third reading (T1-T5)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - T1
     - With only the outputs shorted in PHI1, X moves by A1 Vos (0.17 to 0.55 V at 1 sigma), and PHI2 spends
       2 to 4 ns recharging Cc at ss_hot.
     - high
     - cfcs_opamp shorts X1 to X2 (MSX) in PHI1 as well. The own row settle_offset is written in
       signoff/cfcs_stage1.toml and stands open.
     - The settle_offset bench puts +/-6.879 mV (3 sigma(Vos) from gurpa predict) in series with the gates on
       TOPP and reads each case against its held twin. On the extracted stage it stops at every corner on its
       hold check, a held output moving 16 to 33 uV over the last 10 ns (so-12, C4);
       cfcs_stage1:spec:settle_offset stands open.
   * - T2
     - settle_dyn could not be measured as written. Without held twins it fails every sample falsely (pairing by
       input) or passes falsely (reading held runs at 18 ns).
     - high
     - A held twin per settle conversion. The own row settle_dyn is written in signoff/cfcs_stage1.toml and
       stands open.
     - The mc bench holds a twin and a nominal twin for each settle conversion, PHI2 held 120 ns
       (tests/test_mc.py::test_dyn_adds_the_nominal_static_error passes). settle_dyn_pct in mc-1 reads at most
       0.01387 % over 30 samples, and in the short form of so-13 at most 0.01090 %; the row is met.
   * - T3
     - Boosted plate switches can exceed 3.3 V. After r = -1.1 V a boost of 2.3 V gives Vgd = 3.37 V.
     - high
     - The plates are reset to CM in the gap or the boost is bounded, as the boot bench decides. The own row
       vgs_stage is written in signoff/cfcs_stage1.toml and stands open.
     - Not built (cfcs_stage1:spec:vgs_stage, bootstrap_switch:\*).
   * - T4
     - The plan's ceilings summed to 44 CPU-min per stage before faults and 113 for the project.
     - low
     - The mc hold is at least 40 tau, checked by a double-hold rerun, and the per-bench ceilings are set
       bottom up (architecture, section 13).
     - The mc bench holds the straddle conversions 240 ns, because mismatch turns the output common mode's 34 ns
       tail differential. Run mc-hold reran seeds 1 and 2 with both holds doubled: D_s moved by at most 0.046 uV
       (under 0.1 uV). Run mc-probe reran seed 1 at reltol 3e-7 and at a 50 ps step: D_s moved by at most
       0.03 uV, against the stated 0.3 uV. The mc short form costs 57 s a sample against 18 s, and CI run
       ci-8 took 83.3 CPU-min (doc/stage1.md, CPU time).
   * - T5
     - The settle_mc prediction and attempts ignored the offset, whose term (0.5 to 1.5 % at worst) dwarfs the
       capacitors' (about 0.075 %).
     - medium
     - gurpa.sizing.predict.mc_terms predicts both terms and names the binding one. Attempts 2 and 3 auto-zero
       the offset.
     - tests/test_predict_mc.py passes. gurpa predict gives 0.623 %, the offset binding (12.33 mV against
       0.94 mV at the output). Attempt 1 (mc-1) reads 0.8727 % at worst (doc/settle-mc-attempts.md).
       Attempts 2 and 3 are not run (cfcs_stage1:spec:settle_mc).

Fourth reading (U1-U5, V1-V5, W1-W2)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

U1 to U5 come from measurements of the opamp and sizer at commit 8711384.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - U1
     - The settling model read the error 4 to 5 times low. A left-half-plane zero at the crossover leaves a
       doublet that a pole sum cannot hold.
     - high
     - The closed loop's modes are summed by residues (gurpa/sizing/halfcircuit.py), and Rz is a search
       variable.
     - tests/test_sizing.py::test_doublet_slow_term_against_hand and tests/test_settle_model_probe.py pass.
       Against probe-2 the model reads 1.15 to 1.34 times high at tt, ff_cold and tt_hot, and 1.62 and 2.37
       times high at ss_hot (gurpa:misses:settle_model_ss_hot).
   * - U2
     - Slewing assumed a 2 V step at the output, reading 8.4 ns against 3.6 ns simulated at ss_hot.
     - medium
     - A slewing segment from the PHI1 reset, the pair at its branch current, hands its state to the linear
       loop. The load starts from 0 V and from the opposite residue.
     - The closed form and the stepped model agree within 0.1 % (size-3,
       tests/test_size_run.py::test_closed_form_held_to_the_stepped_model). Slewing ends at 1.07 to 1.41 ns
       against 1.05 to 2.17 ns in probe-2.
   * - U3
     - The settle_mc prediction was untested. Doubling it or dropping the offset term left every test green.
     - medium
     - gurpa.sizing.predict.mc_terms with tests of the sized design and of the binding term.
     - tests/test_predict_mc.py passes. size-3 predicts 0.622 % for the resized stage, the offset binding.
   * - U4
     - No row read the output common mode or the current. A CMFB tail twice its size moved the output common
       mode 158 mV below VCMO unseen.
     - medium
     - The ac bench prints the output common mode less VCMO and the VDD current at every corner; own rows
       ocm_err (within 0.1 V) and idd_pred (within 2.5 % of gurpa predict's current).
     - ac-1: ocm_err_v -12.3 to -0.3 mV, idd_pred_pct +1.15 to +1.36 %. tests/test_ac_op.py holds the
       prediction to the schematic at tt (1.878 mA, op-2) and the op print's parsing.
   * - U5
     - The pending list missed the rows psrr, area_prediction and sndr_shaped, and no code sizes the PHI1
       bottom-plate switches.
     - low
     - gurpa:sizing:switches is back on the pending list for the PHI1 bottom-plate switches. The stretch rows
       gate nothing, so signoff finds nothing failing under their own keys (cfcs_stage1:spec:psrr and so on)
       and refuses such a row; the locked list admits no new project key. sndr_shaped is named in the row
       gurpa:behav:extracted_weights, psrr and area_prediction in gurpa:views:datasheet.
     - signoff/pending; signoff notes the three stretch rows as not measured, and CI prints both.

V1 to V5 come from a reading of the changed plan with a state-space model of the half circuit at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - V1
     - The model and its probe loaded the output through one switch. The next stage's PHI1E switch at its bound
       moves the tail from 4.5 uV to 511 uV.
     - high
     - The next stage sits behind both its switches at their bounds per corner (gurpa/sizing/network.py), and
       the sizer takes the worse of the bound and 1 mohm.
     - probe-2 at ss_hot reads 51.4 uV at the bound against 65.5 uV at 1 mohm, at 18 ns.
   * - V2
     - The resize held Cc at a noise bound that the model read low, giving 154.7 uVrms against the 150 uVrms
       row.
     - high
     - The Lyapunov noise of the half circuit counts both PHI2 gates.
     - tests/test_sizing.py::test_switch_noise_on_its_own_is_kt_over_c passes. probe-2 at tt_hot reads
       120.6 uVrms against 111.7 uVrms modelled, so the model is 7.4 % low (gurpa:misses:noise_model_3pct).
   * - V3
     - Time-stepping every point of the grid took about 66 s against the 10 s sizing budget.
     - low
     - The closed form runs on the grid and the stepped model on the search's best point only.
     - bench-1 took 8.65 s CPU per run on average, 9.29 s the largest.
   * - V4
     - The CI budget left out settle_offset, which gives 42.5 CPU-min per stage and 105 for the project.
     - low
     - The plan counts it (architecture, section 13), and faults rerun settle only at their failing corner
       where signoff allows (36.5 CPU-min).
     - Not built, as the settle bench does not exist (cfcs_stage1:spec:settle, settle_offset).
   * - V5
     - A 10 % bound on the opamp current misses the case of U4. A tail 5 % narrow moves the current by -4.9 % at
       tt.
     - medium
     - The ac bench prints the output common mode less VCMO and the VDD current at every corner; own rows
       ocm_err and idd_pred. The bound, 2.5 %, lies 1.1 points beyond the baseline's worst corner.
     - fault-tail-1: with m_tail 5 % narrow idd_pred_pct reads -3.24 % (tt), -3.72, -3.15 and -3.61 %, so the
       row fails at every corner; the fault tail_5pct_narrow (tests/faults/tail_5pct_narrow.patch) keeps the case.

W1 and W2 come from a state-space settling reference built from the schematic opamp's operating points.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - W1
     - The settle bench's predecessor was chosen by reasoning. At ss_hot a load starting from 0 V reads
       0.0765 % against 0.0541 % from the opposite residue.
     - high
     - The load's starting charge covers 0 V and the opposite residue. The sizer's envelope and the settle probe
       take both, and gurpa predict's held error takes the worse.
     - tests/test_settle_model_probe.py compares model and probe per conversion and predecessor (probe-2). The
       settle bench is not built (cfcs_stage1:spec:settle).
   * - W2
     - Sizing to the error at one instant finds optima on zero crossings, 0.0066 % in the model against 0.0778 %
       in the transient.
     - high
     - The sizer sizes to the envelope from 16 ns to the end of PHI2 over three conversions and both
       predecessors (gurpa/sizing/model.py).
     - tests/test_size_run.py::test_every_row_is_met holds the envelope at every corner. size-3 reads 0.0100 %
       at tt_hot against 0.0125 %.

Own findings (F1-F14)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, last result
   * - F1
     - The first array routing (Metal5 wires between the columns) coupled C1 and C2 of side P unequally to
       TOPP, a systematic C2/C1 error of 0.045 % against 0.051 % for the whole settle row.
     - high
     - Metal4 wires under the plates, symmetric about each column's centre line. The own row array_ratio holds
       the extracted error to 0.005 % (gurpa/measure/caparray_ratio.py).
     - pex-2 reads C(C1BP, TOPP) 5.974 fF against C(C2BP, TOPP) 5.982 fF. array_ratio passes in so-10 at
       0.00192 to 0.00233 %, and tests/test_caparray_ratio.py holds the bench to a hand check.
   * - F2
     - The summing nodes carry unequal wiring to VSS, 18.19 fF on TOPP against 13.46 fF on TOPN (pex-2).
     - low
     - None, because the feedback factors differ by about 0.4 %, which moves 1/(A beta) by 0.4 % of itself.
     - pex-2, and so-2 within 0.01 fF.
   * - F3
     - A netlist unit 7.5 um wide against 7 um drawn moved C1P by 0.89 % and passed signoff, whose lvs compares
       merged sizes within 1 %.
     - medium
     - The netlist's cap_cmim lines and the GDS's MIM boxes must agree unit by unit, exact in nm.
     - tests/test_layout.py::test_netlist_units_equal_drawn_units fails on that writer and on swapped w and l
       (caparray_4_12), and passes on the product.
   * - F4
     - A C2P Metal4 wire 3 um longer than its mirror moved array_ratio from 0.00133 % to 0.00327 % at tt, inside
       the 0.005 % row.
     - medium
     - None yet, as no own check compares wire lengths. The fault c2p_wire_3um is kept as a listed miss
       (gurpa:misses:c2p_wire_3um).
     - fault-c2p, so-8 and so-11 leave it uncaught. With the present wiring order (B5) it reads 0.00122 % to
       0.00145 % against 0.00026 % to 0.00040 % clean (so-11).
   * - F5
     - The sizer's first array (5 rows x 8 columns) missed array_ratio with 0.0107 % to 0.0130 % (so-3). An odd
       row count puts unequal C1 and C2 units in a column.
     - high
     - Rows are even, so each column alternates C1 and C2 (gurpa/sizing/caps.py).
     - tests/test_sizing.py::test_arrangement_rows_are_even_or_none passes. array_ratio passes in so-10 at
       0.00192 % to 0.00233 %.
   * - F6
     - The plan's fT of 3.3 GHz (architecture, section 15) holds the intrinsic cgg only. With the total Cgg it is
       1.72 GHz.
     - medium
     - The tables store the total Cgg from an AC gate current (gurpa/tables.py). The plan's text is not changed
       here.
     - tests/test_tables.py::test_cgg_gm_equals_ac_gate_current holds it within 5 % (tables-1).
   * - F7
     - An infeasible specification was reported by the first row that missed in a fixed order, not by the row
       nearest to being met.
     - medium
     - gurpa/sizing/size.py names the nearest row and its best value over everything tried.
     - tests/test_size_run.py::test_supply_0p2ma_names_settle_or_phase_margin and
       tests/test_sizing.py::test_infeasible_names_the_nearest_row_and_its_best_value_in_both_orders pass.
   * - F8
     - The solver held Cc at its noise bound, so its result was not monotone in the noise row (150 against
       151 uVrms).
     - medium
     - Cc is a search variable over candidates of beta gm1 C_L / gm2 (gurpa/sizing/opamp.py).
     - tests/test_size_run.py::test_noise_151_on_the_sized_array_and_set_is_no_larger and
       ::test_noise_151_gives_no_larger_area pass at size-3.
   * - F9
     - The output CMFB sensed inside cfcs_opamp, so its loop closed ahead of the loop bench's probes.
     - high
     - The sense resistors end on the ports SENSEP and SENSEN, joined to the outputs behind the probes.
     - tests/test_opamp_netlist.py::test_cmfb_senses_and_outputs and
       tests/test_benches.py::test_loop_references_and_feedback pass. so-10 measures cm_pm_deg at every corner.
   * - F10
     - The sense node CMS put a pole near the common-mode crossover, 54.3 deg at 17.1 MHz in a prototype run
       that was not kept.
     - high
     - A cap_cmim across each sense resistor, twice the CMFB2 pair's Cgg (gurpa/sizing/bias.py).
     - sim-1 reads 88.4 to 95.2 deg and so-10 76.39 to 83.53 deg.
   * - F11
     - The tables stopped at VSB 1.0 V, while a transmission gate at the output swing needs up to 2.05 V.
     - medium
     - Tables at VSB 0, 0.5, 1.0 and 2.0 V (tables-2). The switch sizer counts a device off beyond 2.0 V.
     - tests/test_bias.py holds the drawn s_fb R_on at ss_hot, 1.5 V, to ngspice within 10 %. It reads 1.8 %
       high (NMOS) and 6.3 % low (PMOS).
   * - F12
     - A bent rhigh reads 1.9 % apart in LVS and in the extracted netlist at b = 5, so no length met both the
       1 % LVS limit and the design value.
     - medium
     - RS is drawn as 12 straight rhigh segments in series (gurpa/layout/opamp_gds.py).
     - In so-6 lvs passes and the extracted RS reads 438.26 against 438.21 kohm designed. lvs passes in so-10
       too.
   * - F13
     - The sizer's phase margin read 8.9 to 12.4 deg under the extracted one (so-7).
     - medium
     - The half circuit's loop gain is measured at the output as the loop bench does, with the PHI2 gates'
       capacitance (sw-c).
     - tests/test_sizing.py::test_phase_margin_against_hand passes. Against so-10, predict-3 is 1.35 to 2.36
       deg optimistic, within the 3 deg goal.
   * - F14
     - The sizer's area model gave the opamp 3,689 um2 against 6,840.9 um2 drawn (so-7).
     - medium
     - gurpa.sizing.area.opamp_area_m2 rebuilds the generator's rows with the shared rules and router of gurpa/geometry/opamp.py. The search still ranks on the
       footprint sum.
     - tests/test_layout_opamp.py::test_area and tests/test_area_opamp.py pass. so-10 draws 11,476 um2, equal to
       the model.

The routing of F1 was never committed. pex-1 read C(C1BP, TOPP) = 6.713 fF against C(C2BP, TOPP) = 6.985 fF on a
working tree that no commit holds (the first commit, 21f058c, already has the Metal4 wires), so these figures
cannot be rerun from the history.

On the array of fault-c2p the fault of F4 read 0.00298 % to 0.00362 % over the corners, against 0.00122 % to
0.00147 % clean. In copies that were not kept the same plant read 0.00498 % at 3.47 um and 0.00506 % at 3.52 um
(ff_cold), so array_ratio catches the wire from about 3.5 um. The figure rises where the wire end crosses the
0.6 um row gap and stays at 0.00612 % from 4.9 to 6.0 um.

Review of the capacitor array (A1-A14)
--------------------------------------

The review of the landed array consisted of a clean-clone CI run, a read of every test and check, and a draw of
five planted layout faults. Each mend has a test that fails when the mend is taken out again in the working tree.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - A1
     - The ratio bench's missing-netlist case lacked the header too, so the header check failed first.
     - medium
     - One defect per case, the netlist missing or the header missing.
     - tests/test_caparray_ratio.py::test_missing_netlist_fails and ::test_missing_header_fails each fail with
       their check deleted.
   * - A2
     - No test reached the guard ring's Metal1 rule.
     - medium
     - A fixture ring "m1_gap" with the p+ ring and contacts closed and Metal1 cut.
     - tests/test_guard_ring.py::test_ring_faults_fail[m1_gap] fails with the rule deleted.
   * - A3
     - A ring labelled VSS and TOPP passed.
     - medium
     - The ring's net must carry VSS alone.
     - tests/test_guard_ring.py::test_ring_shorted_to_topp_fails fails with the rule deleted.
   * - A4
     - common_centroid's branches for a unit that is not a rectangle, an unknown net and nets through vias were
       untested, and test_assignment tested its own fixture.
     - medium
     - The fixture draws the product's placement and net table (gurpa.circuits.caparray), every net joined through
       Via4, Via3 and TopVia2. test_assignment is replaced.
     - tests/test_common_centroid.py::test_unit_not_a_rectangle_fails, ::test_unit_of_unknown_net_fails,
       ::test_nets_reach_the_plates_through_vias and ::test_fixture_draws_the_product_pattern fail with their
       line deleted.
   * - A5
     - A label on no shape was dropped with no message.
     - medium
     - Both checks print a FAIL line with the label, layer and place.
     - test_label_faults_fail[label_on_no_shape] in tests/test_guard_ring.py and tests/test_common_centroid.py
       fails without the FAIL line.
   * - A6
     - tests/test_netlist.py counted the header comment with the units.
     - medium
     - It counts instance lines only.
     - tests/test_netlist.py::test_write fails on a writer that drops one unit and names cap_cmim on one more
       comment line.
   * - A7
     - A length of nan or inf raised ValueError or OverflowError.
     - low
     - A DesignError names the file, the key and 'must be a finite SI float'.
     - tests/test_design.py::test_non_finite_length, 6 cases, fails with the rule deleted.
   * - A8
     - The wiring's unit-width minimum was checked in the layout generator.
     - low
     - The loader refuses unit_w under 1.5 um (gurpa.design.UNIT_MIN_W_M), and a test holds the generator's
       constants to that figure.
     - tests/test_design.py::test_unit_width_minimum_of_the_wiring_just_past (1.495 um fails, 1.5 um loads) and
       tests/test_layout.py::test_unit_min_width_is_the_generators.
   * - A9
     - The ratio bench assumed XDUT's port order.
     - medium
     - The order is read from the extracted .subckt line, and ports other than gurpa.circuits.caparray.PORTS fail.
     - tests/test_caparray_ratio.py::test_ports_read_from_the_subckt_line fails with the fixed order back.
       ::test_port_mismatch_fails (8 cases) and ::test_port_mismatch_fails_the_run pass.
   * - A10
     - The checks named nets by label text, so two unconnected pieces with one label counted as one net.
     - medium
     - Nets are the extraction's connected clusters. One label on unconnected pieces fails, and so does a net
       with two texts.
     - test_label_faults_fail[one_label_two_pieces] and [short] in tests/test_guard_ring.py and
       tests/test_common_centroid.py fail on nets named by label text.
   * - A11
     - Four Metal1-TopMetal1 stacks put TopMetal1 outside the ring and the boundary, and signoff read 6134.0 um2
       against 6049.6 um2 inside it.
     - medium
     - Metal1-Metal5 stacks inside the dummy corner columns' Metal5 extensions. The boundary is the bounding box
       of every shape.
     - tests/test_layout.py::test_boundary_encloses_every_shape fails on the previous generator. so-2 reads
       6059.1 um2, with drc, lvs, pex and no_guard_ring passing.
   * - A12
     - Stale or untraceable records.
     - low
     - The pending rows, R4, R9, F1, the design file's capacitances and the README's status were brought up to
       date. The own rows settle_dyn, settle_offset and vgs_stage stand open.
     - Records, no test.
   * - A13
     - Placement lay in the layout package, two modules were named caparray.py, the net table was written
       three times and the port order twice.
     - low
     - gurpa/placement.py (now gurpa/circuits/caparray.py) holds the cell name, port order, net table and placement, and the writers are
       gurpa/netlist/caparray_spice.py and gurpa/layout/caparray_gds.py. ``gurpa build`` says that it writes
       SPICE only and that ``make layout`` writes the GDS.
     - Structure. The suite passes on it.
   * - A14
     - Two of the five planted faults survived.
     - medium
     - F3 and F4.
     - F3 is caught by test_netlist_units_equal_drawn_units. F4 is a listed miss.

Review of the opamp and the sizer (B1-B10)
------------------------------------------

The review of the landed opamp and sizer up to commit 8711384 consisted of a clean-clone CI run, two reads of
every check, test and record with mutation runs in a copy, and a draw of five design faults at a new seed (four
caught, one survivor). Each mend has a test that fails on the mutation named.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - B1
     - Limits tested only far past them: FLAT_DB 0.01 -> 0.5 dB, loop_post's LOW_PHASE_DEG 45 -> 150 deg,
       PROBE_TOL 1e-6 -> 0.9, the start magnitude ``< 0`` -> ``< -4.5``, the ``t == 0`` check deleted, the guard
       ring's contact loop on the top side only, its innermost ring picked by ``max``, the loop deck's sense ports
       inside the probes, RS's worst corner by ``min``, branch_start returning 0: each left its tests green.
     - medium
     - A case just inside and just outside each limit. FLAT_DB went with the AC sweep: the ac bench reads the
       DC gain from one transfer analysis (B2), whose range check 0 < transfer < 1 has its own cases.
     - tests/test_loop_post.py (start at +-0.1 dB and +-44/46 deg, probe drop +-0.9e-6/1.1e-6, T = 1e-12 and 0),
       tests/test_guard_ring.py (a side without contacts on each side of both fixtures, nested rings in both
       orders), tests/test_benches.py (every opamp port of both decks), tests/test_bias.py (RS >= 20 Rout2 at
       every corner in both corner orders), tests/test_tables.py (branch_start on 9 cases), tests/test_ac_post.py
       (transfer 1e-9, 0.999, 0, -1e-9, 1, 1.001): each fails on its mutation in a copy.
   * - B2
     - No row read the output common mode or the VDD current (see U4, V5).
     - medium
     - Own rows ocm_err and idd_pred on the ac bench; fault tail_5pct_narrow; the bias sizer's replica test
       covers both CMFB tails.
     - ac-1 and fault-tail-1; tests/test_bias.py::test_sizer_keeps_every_replicas_density fails on a CMFB2 tail
       sized for twice its current.
   * - B3
     - ``make signoff`` did not depend on build/predict/stage1.csv, so ac_post judged predict_gain against a stale
       prediction after a design change.
     - medium
     - signoff-cfcs_stage1 depends on the prediction.
     - tests/test_makefile.py (``make -n`` after a design change runs gurpa predict before signoff) fails with
       the prerequisite removed.
   * - B4
     - The pending list missed three stretch rows and the unsized PHI1 switches (see U5).
     - low
     - See U5.
     - signoff/pending.
   * - B5
     - The array's wiring order survived the fault draw: the unmirrored order reads array_ratio 0.00040 % at
       ff_cold against 0.00233 % as drawn. No check looked at the order.
     - low
     - C1 left and C2 right under every column, the order of least array_ratio; the generator says why.
     - wire-1; tests/test_layout.py::test_c1_wire_left_of_c2_wire_in_every_column fails on the mirrored order.
   * - B6
     - Stale records: the README's status named one fault of three, loop_post's text gave the first pole of
       an earlier design (6.4 kHz and 8.9 deg against 5.4 kHz and 10.5 deg in the deck), and doc/opamp-stage1.md
       named figures without their run.
     - low
     - The README's status and module table follow the code; the benches' method and figures moved into
       doc/opamp-stage1.md with their runs (first pole 16 kHz and 3.5 deg at 1 kHz from predict-3).
     - Read against the code and the runs named.
   * - B7
     - gurpa/layout/opamp_gds.py imported the circuit from the netlist writer, and gurpa/sizing/area.py imported
       the generators' constants and router.
     - low
     - Each cell's circuit in gurpa/circuits/, the shared rules and router in gurpa/geometry/; the sizer imports no
       layout module and the layout imports no netlist module.
     - restructure-1: SPICE and GDS of seven designs byte-identical, the design file identical, the area model's
       figures identical, the three fault patches plant the same bugs.
   * - B8
     - The review table was Markdown in docs/ and named meetings and issues.
     - low
     - This file.
     - ``rst2html.py --strict doc/design_review.rst`` runs without a warning.
   * - B9
     - The bench decks and post scripts opened with long headers that named review findings.
     - low
     - Decks open with their title line, post scripts with one line; the method is in doc/opamp-stage1.md.
     - Read.
   * - B10
     - signoff does not run antenna rules, and no own check did.
     - medium
     - ``make check-antenna``: the kit's KLayout deck with its antenna rules only on every built cell, failing on
       any marker, a missing or garbled report, a rule that did not run and a crashed run.
     - antenna-1: cfcs_caparray and cfcs_opamp, 0 violations of 31 rules; tests/test_antenna.py (a gate on Metal1
       at ratio 600 fails, at 198 passes).

The whole stage (C1-C6)
-----------------------

Found while drawing cfcs_network and cfcs_stage1 and running the settle benches on the extracted stage.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 31 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, last result
   * - C1
     - With the top-plate switches in the rows, TOPN ran on a Metal3 track beside KR1H and coupled 3.06 fF to
       it. KR1H rises 3.3 V in PHI2 when d = 1 and s = 0, and those conversions read +9.4 mV (0.47 %).
     - high
     - The top-plate gates stand in a column between the rows and the array, level with their buses, and the
       summing nodes leave on one stack to TopMetal2 and cross to the opamp over a TopMetal1 VSS plane. No
       switching net but K1E and K1EB couples to them, and those two equally (0.456 and 0.190 fF each).
     - shield-1 and so-12: p098_s0 reads +44 uV at tt. tests/test_layout_network.py holds the keep-out round
       the summing nodes, the two gates as mirror images and the lanes on the plane.
   * - C2
     - An NMOS alone as the top-plate gate put its channel charge into the residue in proportion to the input:
       155 uV per volt of input on the schematic stage at tt.
     - medium
     - The gate is a transmission gate with its PMOS half the NMOS width (gurpa/sizing/switches.py,
       TOP_PMOS_RATIO).
     - topq-1: 11 uV between p098_s0 and n002_s0 (the same residue), against 154 uV with the NMOS alone.
       tests/test_network_circuit.py holds the ratio in the design.
   * - C3
     - The loop bench's operating point failed at ff_cold once the reference switches became a PMOS and an NMOS
       of their own (source stepping and the transient operating point both failed).
     - medium
     - The deck sets the outputs and summing nodes to their common modes as a nodeset.
     - so-12: phase_margin 57.75 to 65.31 deg and cm_phase_margin 76.39 to 83.52 deg at every corner.
   * - C4
     - In the extracted stage the output falls by about 30 uV per 10 ns at 60 ns of a held PHI2, a 31 ns tail
       of about 260 uV at the read that neither the schematic stage nor the model has.
     - high
     - The summing nodes held 106.4 fF (TOPP) and 93.7 fF (TOPN), the array alone 70.4 and 61.3 fF, and
       12.7 fF more on TOPN removed the tail (bis-1). The array's right half is now its left half turned about
       the centre with the sides exchanged, both summing nodes come down the dummy column on equally long wires,
       the VDD strap keeps the VSS strap's distance from TOPP, and a 38 um dead end on TOPN makes up the
       opamp's own 1.3 fF (doc/caparray.md, doc/stage1-layout.md).
     - bal-3: TOPP 106.09 fF, TOPN 106.11 fF. settle 0.0092 to 0.0209 %, predict_settle met at tt and tt_hot
       and missed at ss_hot (1.28) and ff_cold (1.08), settle_offset met at tt, ff_cold and tt_hot (held drift
       0.82 to 1.21 uV) and stopped on its hold check at ss_hot (3.06 uV), a drift that hold-1 finds with the
       summing nodes' wiring left out as well.
   * - C5
     - The settle benches on the extracted stage cost more than their budget: a 40 ns period takes 18 to 26 s
       of CPU.
     - low
     - The parallel devices of the netlist are merged before the run (989 into 259), and CI runs the short
       forms (five periods for settle); the long forms run under ``make characterise``.
     - so-12: settle 89.7 to 127.7 s per corner against 60 s, settle_offset 144.4 to 208.6 s against 120 s.
   * - C6
     - The documents gave the bootstrapped switch half the sampling path and the next stage's load as s_fb at
       half width: both miss settle.
     - high
     - Both now stated (doc/sizing-stage1.md, doc/stage1.md).
     - None in CI: the benches use ideal inputs and bare conductances.

Runs
----

Every run named in the tables above is defined here with its date.

.. list-table::
   :header-rows: 1
   :widths: 10 78 12

   * - Run
     - What
     - When
   * - ci-6
     - ``.ci/run`` on a clean clone of main at commit 71fd3c6 ("Records: pending follows the array's area ..."), beside ../shared, 8 cores, empty HOME
     - 2026-12-20
   * - pex-1
     - ``signoff run signoff/cfcs_stage1.toml --only drc,lvs,pex`` on the first array routing (Metal5 wires in channels between columns), in a working tree that was never committed
     - 2026-12-20
   * - pex-2
     - the same on the present routing (Metal4 wires under the plates)
     - 2026-12-20
   * - so-1
     - ``signoff run signoff/cfcs_stage1.toml`` with the ratio bench at the four corners
     - 2026-12-20
   * - so-2
     - ``signoff run signoff/cfcs_stage1.toml`` on a clean clone of commit d0a5b19 (the array with the Metal1-Metal5 stacks inside the ring and the boundary round every shape), 8 cores
     - 2026-12-20
   * - fault-c2p
     - signoff's faults check on the planted ``tests/faults/c2p_wire_3um.patch`` (``signoff run signoff/cfcs_stage1.toml --only faults``), and the same plant at other lengths in a copy of d0a5b19 that was not kept (``signoff run ... --only drc,lvs,pex,spec``)
     - 2026-12-20
   * - probe-A
     - ``make -C benches/probes caparray-mismatch``: C2/C1 of ``cfcs_caparray``, tt 27 C, cap_typ_mismatch, 30 seeds
     - 2026-12-20
   * - probe-B
     - ``make -C benches/probes hv-nmos-offset``: sg13_hv_nmos pair offset, tt 27 C, mos_tt_mismatch, 30 seeds
     - 2026-12-20
   * - tables-1
     - ``make tables``: 108 ngspice decks, 8 jobs: 39.4 s wall, 3.70 CPU-min; with ``--jobs 2`` 100 s wall; the 8-job and 2-job tables are equal bit for bit
     - 2026-12-20
   * - tables-2
     - ``python3 -m gurpa.tables build --jobs 6`` with VSB 0, 0.5, 1.0, 2.0 V: 108 decks, 42.9 s wall, 219 s user + sys (3.65 CPU-min); the points at VSB 0, 0.5 and 1.0 V give the same sizing (designs/stage1.toml's signal path unchanged)
     - 2026-12-21
   * - probe-C
     - a one-off ngspice deck (not kept): AC drain current of one 10 um hv device, VDS 1 V, gate 0.85 V, mos_tt 27 C: drain capacitance 6.77 fF (nmos) and 4.45 fF (pmos) at L 0.45 um, 6.62/4.43 fF at 1 um, 6.58/4.43 fF at 2 um
     - 2026-12-20
   * - so-3
     - ``signoff run signoff/cfcs_stage1.toml`` on a working tree with the sizer's first array, 10 + 10 units of 8 um in 5 rows x 8 columns (never committed)
     - 2026-12-20
   * - so-4
     - the same on the sized array of 10 rows x 4 columns, the working tree that became commit cd0c33b, 8 cores: 22.9 s wall
     - 2026-12-20
   * - size-1
     - ``python3 -m gurpa size specs/stage1.toml`` at commit cd0c33b on the tables of tables-1 (the design file of that commit)
     - 2026-12-20
   * - predict-1
     - ``python3 -m gurpa predict designs/stage1.toml`` at commit cd0c33b (build/predict/stage1.csv)
     - 2026-12-20
   * - size-2
     - ``python3 -m gurpa size specs/stage1.toml`` after the search's refinement (every set ranked again on the best array): 16 + 16 units of 6.5 um, 12101 um2 of estimated area against 13183 um2 in size-1; 5.7 s CPU alone on this machine. Commit f37c06c ranked the best array's two neighbours too and gave the same design file in 8.3 s
     - 2026-12-21
   * - ci-10
     - ``.ci/run`` on a clean clone of main at commit f37c06c, beside ../shared, 8 cores, empty HOME: 354 passed, 1 expected failure (the listed miss of F8); check-design passes; SIGNOFF OPEN; 163.7 s wall, 6.41 CPU-min
     - 2026-12-21
   * - predict-2
     - ``python3 -m gurpa predict designs/stage1.toml`` on the design of size-2
     - 2026-12-21
   * - so-5
     - ``signoff run signoff/cfcs_stage1.toml`` on the array of size-2 (8 rows x 8 columns), 8 cores: drc, lvs, pex pass; array_ratio 0.00211 % (tt), 0.00192 % (ss_hot), 0.00233 % (ff_cold), 0.00232 % (tt_hot); area 8411.8 um2
     - 2026-12-21
   * - op-1
     - ngspice operating point of the schematic cfcs_opamp in the ac bench's circuit at tt, commit 3daa1fa (doc/opamp-stage1.md, devices at tt)
     - 2026-12-21
   * - sim-1
     - ``signoff sim signoff/cfcs_stage1.toml ac --schematic`` and ``... loop --schematic``, commit 3daa1fa: gain 90.40-93.17 dB, pm 79.6-87.7 deg, cm pm 88.4-95.2 deg
     - 2026-12-21
   * - so-6
     - ``signoff run signoff/cfcs_stage1.toml`` on the working tree that became commit 91eda55 (the first cfcs_opamp layout, 11,678 um2), 8 cores, 38.6 s wall: drc, lvs, pex pass for both cells; opamp_gain, phase_margin, cm_phase_margin, predict_gain and array_ratio met at the four corners (doc/opamp-stage1.md)
     - 2026-12-21
   * - so-7
     - ``signoff run signoff/cfcs_stage1.toml`` on commit 9108042 (the compacted cfcs_opamp, 63.45 x 107.82 um = 6,840.9 um2), 8 cores, 30.5 s wall: drc, lvs, pex pass; opamp_gain 90.41-93.17 dB, pm_deg 76.97-85.37 deg, cm_pm_deg 85.52-92.73 deg, predict_gain 0.59-2.22 dB, array_ratio as in so-5
     - 2026-12-21
   * - so-8
     - ``signoff run signoff/cfcs_stage1.toml`` on commit c59bc00, 8 cores, 41.0 s wall: the figures of so-7; faults no_guard_ring and no_pair_ring caught, c2p_wire_3um open (the listed miss)
     - 2026-12-21
   * - tran-1
     - a transient probe deck (not kept): benches/loop.sp on the schematic netlists with VCMO stepped by 50 mV at 100 ns and VREFP by 100 mV at 200 ns, tran 0.05 ns to 400 ns, at tt, ff_cold and tt_hot, commit f06ac1e (doc/opamp-stage1.md)
     - 2026-12-21
   * - fault-ring
     - ``signoff run signoff/cfcs_stage1.toml --only faults`` with the fault no_pair_ring added: no_guard_ring and no_pair_ring caught, c2p_wire_3um open (the listed miss)
     - 2026-12-21
   * - probe-1
     - ``make -C benches/probes settle-probe`` on the design of 8711384: the schematic cfcs_opamp in a stage of ideal switches and capacitors, 48 transients with held twins and the noise of PHI2 and PHI1 at tt and tt_hot, 296 s ngspice CPU (tests/cases/settle_probe_8711384.csv)
     - 2026-12-21
   * - sw-c
     - tests/cases/switch_cap.sp: a 10 um hv NMOS and PMOS that are on, channel 1.5 V, tt: 11.1 and 9.1 fF on one terminal with the other held
     - 2026-12-21
   * - sim-2
     - ``signoff sim signoff/cfcs_stage1.toml loop --schematic`` on a design of the resize's search (12 + 12 units, never committed): pm 57.0 to 65.0 deg; the half circuit without the PHI2 gates' capacitance read 4.5 to 8 deg more, with it within 0.3 deg
     - 2026-12-21
   * - size-3
     - ``python3 -m gurpa size specs/stage1.toml`` with the half-circuit model (commits adfa77e to 1142e60; the design file of 33758d1)
     - 2026-12-21
   * - predict-3
     - ``python3 -m gurpa predict designs/stage1.toml`` at commit dd52608 (build/predict/stage1.csv); the held-error column takes the worse of both loads from the commit that follows 20f6f78 (tt_hot 0.00541 against 0.00540 %)
     - 2026-12-21
   * - probe-2
     - the settle probe of the resized stage (commit 33758d1), 106 runs, 385 s ngspice CPU on 6 jobs (tests/cases/settle_probe_33758d1.csv, settle_probe_noise_33758d1.csv)
     - 2026-12-21
   * - op-2
     - ngspice operating point of the schematic cfcs_opamp in the ac bench's circuit at tt, commit dd52608 (doc/opamp-stage1.md)
     - 2026-12-21
   * - so-9
     - ``signoff run signoff/cfcs_stage1.toml`` on commit 33758d1, 8 cores: 9 min 14 s wall, the loop bench at ff_cold on ngspice's transient fallback for most of it; pm 57.45 deg at ff_cold from that operating point
     - 2026-12-21
   * - so-10
     - ``signoff run signoff/cfcs_stage1.toml`` on commit dd52608 (operating points by source stepping), 8 cores: 47.1 s wall, 3.4 CPU-min; drc, lvs, pex pass; opamp_gain 88.19 to 89.81 dB, pm_deg 57.62 to 65.38 deg, cm_pm_deg 76.39 to 83.53 deg, predict_gain 1.55 to 2.75 dB, array_ratio 0.00192 to 0.00233 %
     - 2026-12-21
   * - cross-1
     - signoff's ac and loop decks of so-10 with their corner lines changed to ss_cold, ff_hot_low, ss_passive_bcs and ff_passive_wcs (and the passive cases at -40 C and at 125 C, 3.0 V), one run at a time; the settle probe at the two passive cases with tables (tests/cases/cross_corners_0a173d3.csv; doc/opamp-stage1.md)
     - 2026-12-21
   * - bench-1
     - ``make bench`` at commit 1142e60: gurpa size 3 times, 8.65 s CPU per run on average, 9.29 s the largest
     - 2026-12-21
   * - wire-1
     - ``signoff run signoff/cfcs_stage1.toml --only spec --items array_ratio`` in clones of commit bf6c1c3 with the array's Metal4 wires in four orders (mirrored as drawn, C1 left everywhere, C2 left everywhere, the mirror inverted); drc, lvs and pex pass for each: side P 0.00211, 0.00192, 0.00233, 0.00232 % mirrored and 0 at every corner with either unmirrored order, side N -0.00038, -0.00026, -0.00040, -0.00040 % in every order (doc/caparray.md)
     - 2026-12-21
   * - restructure-1
     - SPICE (``gurpa build``) and GDS (``gurpa/layout/build.py``) of designs/stage1.toml, tests/cases/opamp_mixed.toml, opamp_offgrid.toml, opamp_offgrid_res.toml, opamp_x0p6.toml, opamp_x1p6.toml and caparray_4_12.toml, before and after the move to gurpa/circuits/ and gurpa/geometry/: 27 files, sha256 equal; ``gurpa size`` writes designs/stage1.toml unchanged
     - 2026-12-21
   * - antenna-1
     - ``make check-antenna`` on the cells of commit bf6c1c3: cfcs_caparray and cfcs_opamp pass, 0 violations of 31 rules, 15.3 s CPU for both
     - 2026-12-21
   * - so-11
     - ``signoff run signoff/cfcs_stage1.toml`` on the working tree of commit 746e25f (the array's wires C1 left and C2 right in every column), 8 cores: 65.2 s wall, 3.99 CPU-min; drc, lvs, pex and lock pass; opamp_gain 88.19 to 89.74 dB, predict_gain 1.55 to 2.75 dB, pm_deg 57.62 to 65.39 deg, cm_pm_deg 76.39 to 83.53 deg, ocm_err -12.3 to -0.27 mV, idd_pred +1.15 to +1.36 %, array_ratio 0.00026 to 0.00040 %; faults no_guard_ring, no_pair_ring and tail_5pct_narrow caught, c2p_wire_3um open (array_ratio 0.00122 to 0.00145 % with it)
     - 2026-12-21
   * - ac-0
     - ``signoff sim signoff/cfcs_stage1.toml ac`` on the extracted cells of commit ac8f5f6 with the earlier ac deck (an operating point printed ahead of the AC sweep), in a working tree never committed: dc_gain_db 89.736, 89.028, 88.193 and 88.443 dB at tt, ss_hot, ff_cold and tt_hot; 8.6 to 16.8 s CPU per corner
     - 2026-12-21
   * - ac-1
     - ``signoff sim signoff/cfcs_stage1.toml ac`` on the same cells with the present ac deck (one transfer analysis) and the current prediction: dc_gain_db 89.737, 89.027, 88.193 and 88.443 dB; ocm_err_v -12.3 to -0.3 mV; idd_ma 1.8523 to 1.8845 mA; idd_pred_pct +1.15 to +1.36 %; 2.9 to 6.6 s CPU per corner (doc/opamp-stage1.md)
     - 2026-12-21
   * - fault-tail-1
     - the same in a clone with tests/faults/tail_5pct_narrow.patch applied (m_tail 254.07 um against 267.57 um): idd_ma 1.7612 to 1.8045 mA, idd_pred_pct -3.72 to -3.15 %
     - 2026-12-21
   * - gate-cap
     - tests/cases/gate_cap.sp at tt, ngspice: gate capacitance of hv devices that are on, 2.47 fF per um (NMOS,
       L 0.45 um) and 2.0 fF per um (PMOS, L 0.4 um)
     - 2026-12-21
   * - probe-3
     - ``make -C benches/probes settle-probe`` on the design of commit f852a8b (switches by node kind), 106 runs,
       325 s ngspice CPU on 2 jobs (tests/cases/settle_probe_f852a8b.csv, since replaced by probe-4)
     - 2026-12-21
   * - probe-4
     - the same on the design of commit e496d60 (the top-plate gate a transmission gate), 366 s ngspice CPU on
       2 jobs (tests/cases/settle_probe_e496d60.csv, settle_probe_noise_e496d60.csv); every error within 0.4 uV
       and every noise within 0.3 uVrms of probe-2
     - 2026-12-21
   * - topq-1
     - the settle deck's short form on the schematic cfcs_stage1 at tt, in a scratch folder, with the top-plate
       gate as an NMOS alone, as an ideal switch, and as transmission gates of PMOS width 10, 12, 14.3 and
       40 um beside the NMOS; then the design of commit e496d60. p098_s0 against n002_s0, uV: -245.9 and -91.8
       (NMOS), -86.8 and -92.3 (ideal), -82.1 and -93.0 (the design)
     - 2026-12-21
   * - shield-1
     - ``signoff extract`` and the settle bench's short form at tt on the extracted stage, the top-plate
       switches in the rows and beside the array (working tree of commit 6e31280, never committed as such):
       TOPN to KR1H 3.06 fF and p098_s0 +9405 uV in the rows, 0 fF and -11 uV beside the array
     - 2026-12-21
   * - bis-1
     - the held twins' deck of settle_offset at tt from so-12, in a scratch folder. The schematic stage and the
       extracted network with the schematic opamp settle by 45 ns, the extracted opamp with the schematic
       network drifts by 6 uV in 20 ns. Of the extracted stage without the summing nodes' couplings, without
       IBIAS's, without the sense resistors' and with 12.7 fF from TOPN to VSS, only the last two settle (p098_s0
       -144.9, -139.9, -146.5 uV at 38, 45, 60 ns with the 12.7 fF, against +50.4, -9.1, -108.6 uV)
     - 2026-12-21
   * - so-12
     - ``signoff run signoff/cfcs_stage1.toml`` on commit 04822b3, 8 cores: 650.7 s wall, 36.9 CPU-min; drc, lvs,
       pex and lock pass on all four cells; settle 0.0088 to 0.0235 %, supply 2.069 mA, area 30,393 um2,
       predict_settle 0.68 to 1.45, settle_offset stopped on its hold check; opamp_gain 88.19 to 89.74 dB,
       phase_margin 57.75 to 65.31 deg; faults drop_c1_unit, half_input_pair, tail_5pct_narrow, no_guard_ring
       and no_pair_ring caught, c2p_wire_3um open
     - 2026-12-21
   * - char-1
     - ``make characterise`` (GURPA_FORM=full, the settle bench only) on the extracted stage of commit 15a1379,
       8 cores: settle 0.01346, 0.02380, 0.01771 and 0.01077 % at tt, ss_hot, ff_cold and tt_hot (worst
       n098_s0_zero, p002_s0_opposite, n098_s0_zero, p005_s1_opposite), 365.7 to 508.0 s ngspice CPU per corner
     - 2026-12-21
   * - ci-7
     - ``.ci/run`` on a clean clone of main at commit 37cdb4b, beside ../shared, 8 cores, empty HOME: 704 tests
       passed, SIGNOFF OPEN with the figures of so-12, 1238 s wall, 53.5 CPU-min
     - 2026-12-21
   * - bal-0
     - ``signoff run signoff/cfcs_stage1.toml --only pex`` on commit 685b88f and each summing-node strap of the array
       extracted as a net of its own: TOPP 106.38 fF, TOPN 93.68 fF in the stage, 70.36 and 61.28 fF in the array;
       an edge column's strap 6.3 fF to VSS against 1.4 fF for an inner one
     - 2026-12-21
   * - bal-1
     - the balanced array with TOPN's stub drawn down to the VSS strap (working tree, never committed as such):
       TOPN 0.22 % under TOPP; settle_offset's hold drift 1.44 uV at tt (202.1 s), settle 0.02117 % at ss_hot
     - 2026-12-21
   * - bal-2
     - the same with the 38 um stub of the design: hold drift 1.21 uV at tt (220.8 s), settle 0.01016 % at tt
     - 2026-12-21
   * - bal-3
     - the balanced stage as committed in cef25d1: drc, lvs and pex on all four cells; TOPP 106.09 fF, TOPN 106.11 fF;
       ``signoff sim`` of settle and settle_offset at each corner (settle 0.00918 to 0.02091 %, settle_offset met
       at tt, ff_cold and tt_hot, stopped on its 60 ns hold check at ss_hot with 3.06 uV), ratio 0.00052 to
       0.00058 %, and ``signoff run --only faults -j 2`` (1905 s wall): every fault caught but c2p_wire_3um
     - 2026-12-21
   * - hold-1
     - the nominal held deck of bal-3 at ss_hot in a scratch folder, as drawn, without every wiring capacitor on
       TOPP and TOPN, and with TOPN's couplings replaced by TOPP's: 3.73, 4.05 and 3.97 uV over the last 10 ns
     - 2026-12-21
   * - wire-2
     - an extraction of the array alone with every Metal4 bottom-plate wire drawn up to the top dummy row (working
       tree, never committed): the summing nodes' couplings to their bottom plates within 0.03 fF
     - 2026-12-21
   * - noise-1
     - ``signoff sim signoff/cfcs_stage1.toml noise --corner C`` at each corner on the extracted stage of 685b88f,
       seed 1: input_uvrms 95.31, 109.82, 85.69 and 119.49 uVrms at tt, ss_hot, ff_cold and tt_hot, half-widths
       4.62 to 5.64 uVrms, pred_delta_pct 3.35 to 6.19 %, 19.1 to 38.3 s ngspice CPU
     - 2026-12-21
   * - seed-1
     - a deck with one trnoise source run twice with ``.option seed=1``, with ``set rndseed`` and ``setseed`` and
       under signoff's start-up file: a different value every run; a trrandom source repeats
     - 2026-12-21
   * - noisecost-1
     - six conversions of the extracted stage at tt_hot with 200 ps steps: 5.4 s CPU a conversion at reltol 1e-4
       and 9.7 s at 1e-5
     - 2026-12-21
   * - spec-1
     - ``signoff run signoff/cfcs_stage1.toml -j 2 --only spec`` on 685b88f with the noise bench: noise and
       predict_noise met with the figures of noise-1, 26.7 CPU-min
     - 2026-12-21
   * - mc-probe
     - the mc bench's decks for seed 1 on the netlist of bal-3 in a scratch folder. The straddle conversions at
       reltol 1e-7 stop on a time step too small at 246 ns (also with a 100 ps step and with gear); at reltol 1e-6,
       D_0 and D_1 read 8.437 and -2.346 uV with 60 ns holds, 0.025 uV from a 50 ps step and 0.015 uV from
       reltol 3e-7; with holds of 120, 240 and 480 ns D_0 reads 5.022, 4.342 and 4.352 uV, the last 10 ns moving
       0.84, 0.017 and 0.003 uV; a 1 ns step at 240 ns reads within 0.015 uV of 200 ps. The nominal stage reads
       D_0 = 9.591 and D_1 = -3.492 uV at 60 ns
     - 2026-12-21
   * - so-13
     - ``signoff run signoff/cfcs_stage1.toml`` on commit 14380c2 (twins held 120 ns), beside mc-1 on 8 cores: drc,
       lvs, pex and lock pass; settle 0.00918 to 0.02091 %, settle_offset 0.00928 to 0.01927 %, noise 85.99 to
       119.91 uVrms, settle_dyn 0.00526 to 0.01090 % and settle_mc 0.00917 to 0.827 % over the mc short form's
       30 samples (1708 s ngspice CPU), predict_settle missed at ss_hot and ff_cold; faults as in bal-3
     - 2026-12-21
   * - mc-1
     - ``make characterise-mc`` on commit 14380c2: the mc bench's full form on seeds 1 to 30, 18,110 s ngspice CPU (301.8 CPU-min), 504 to 765 s a sample;
       settle_mc 0.0083 to 0.8727 %, settle_dyn at most 0.01387 %, 30 of 30 samples straddle
       (doc/mc-samples.md)
     - 2026-12-21
   * - mc-hold
     - ``GURPA_FORM=full GURPA_HOLD_FACTOR=2 signoff sim signoff/cfcs_stage1.toml mc --samples 2`` on commit
       14380c2: D_0 and D_1 of seeds 1 and 2 within 0.046 uV of mc-1 (4.352 and -2.060, 254.448 and -251.664 uV)
     - 2026-12-21
   * - dcheck-1
     - ngspice ``listing e`` of the extracted stage under the headers of mc-1's seeds 2 and 5: the mean cap_cmim
       scales of the 16 units of each capacitor give Delta_P + Delta_N = -0.0995 % and +0.0680 %, so the
       first-order charge transfer D_0 = -D_1 = -(Delta_P + Delta_N) Vref / 4 reads +248.8 and -170.0 uV. mc-1
       reads D_0 = 254.5 and -159.4 uV, D_1 = -251.7 and +165.3 uV, the rest being about the nominal stage's D_0
       of +9.6 uV and D_1 of -3.5 uV (mc-probe, 60 ns holds)
     - 2026-12-21
   * - ci-8
     - ``.ci/run`` on a clean clone of main at commit c9b9038, beside ../shared, 8 cores, empty HOME: 772 tests
       passed, SIGNOFF OPEN with the figures of so-13, 1525.9 s wall, 83.3 CPU-min (4825.8 s user, 171.4 s sys)
     - 2026-12-21
