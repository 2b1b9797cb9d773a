# The opamp of cfcs_stage1: cfcs_opamp

The stage's opamp as `gurpa size` sized it (`designs/stage1.toml`, sections [opamp], [bias], [switches]), measured
by the benches ac and loop on the extracted netlists (`signoff run signoff/cfcs_stage1.toml`). Its circuit (ports,
elements, rows and mirror map) is gurpa/circuits/opamp.py, read by the SPICE writer gurpa/netlist/opamp_spice.py
and the GDS writer gurpa/layout/opamp_gds.py. The drawing rules and the track router are in
gurpa/geometry/opamp.py, which the sizer's area model reads too. Runs are named in doc/design_review.rst.

## Circuit

Two stages (architecture, section 6): a telescopic NMOS-input first stage (MIN, NMOS cascode MNC, PMOS cascode MPC,
PMOS load MLD, tail MTAIL), a PMOS common-source second stage (MCS) with an NMOS sink (MSK), and per side a Miller
cap_cmim CC in series with an rppd nulling resistor RZ from X to the output. Each stage has a continuous-time CMFB:

| loop | sense | reference | drives | how |
|---|---|---|---|---|
| CMFB1 (first stage) | X1, X2 on the gates of a differential-difference pair (MC1A..D) | VRX = VDD - VSG of MRX, a replica of MCS at its current density | the loads' gate VCF1 through the diode MC1Q, a replica of MLD | X up: less current in MC1B, MC1D; VCF1 up; less load current; X down |
| CMFB2 (output) | SENSEP, SENSEN through two rhigh resistors RS (308.3 kohm in designs/stage1.toml) with cap_cmim CS across them, to CMS | VCMO on a PMOS pair (MC2A, MC2B) | the sinks' gate VCF2 through the diode MC2Q, a replica of MSK | output up: more current in MC2B; VCF2 up; more sink current; output down |

CMFB1 holds X at the voltage that gives the second stage its current; CMFB2 then sets the output at VCMO. The bias
comes from one current, IBIAS (10 uA into the port): MREF is a replica of MTAIL; the cascode gates VBNC and VBPC
come from diodes whose VGS at tt meets the headroom plan of the sizer (gurpa/sizing/bias.py; the voltages are in
the design file's [bias] notes).

The elements by group, with the nets they join:

| Group | Devices | Nets |
|---|---|---|
| first stage | MTAIL, MIN1/2, MNC1/2, MPC1/2, MLD1/2 | TAIL, A1/2, X1/2, B1/2 |
| second stage | MCS1/2, MSK1/2, RZ1/2 (rppd), CC1/2 (cap_cmim, top plate on Z) | VOUTP/N, Z1/2 |
| bias | MREF (diode on IBIAS), MBS1 to MBS3 (sinks), MBP0/1, MBNC, MBPC, MRX | IBIAS, VBP, VBNC, VBPC, VRX |
| first-stage CMFB | MC1T1/2 (tails), MC1A to MC1D (X1 and X2 against VRX), MC1P, MC1Q (diodes) | T1A/B, P1, VCF1 |
| output CMFB | RS1/2 (rhigh, SENSEP/N to CMS), CS1/2 (cap_cmim across them, top plate on CMS), MC2T, MC2A/B (CMS against VCMO), MC2R, MC2Q (diodes) | T2, R2, CMS, VCF2 |
| PHI1 reset | MSX (PMOS, X1 to X2), MSO (NMOS, VOUTP to VOUTN), MIVP and MIVN (inverter) | PHI1B |

Every NMOS body is tied to VSS, every PMOS body to VDD, and the resistors' bulk to VSS.

Ports: VINP VINN VOUTP VOUTN SENSEP SENSEN VCMO IBIAS PHI1 VDD VSS. Three are added to the issue's list:

| port | why |
|---|---|
| PHI1 | in PHI1 the cell shorts X1 to X2 (PMOS MSX, gate PHI1B from the inverter MIVP/MIVN) and VOUTP to VOUTN (NMOS MSO): design review T1, architecture section 7. The switches sit in the cell because X is a high-impedance node that wiring to the network would load. |
| SENSEP, SENSEN | the output CMFB's sense resistors end on ports that the stage joins to VOUTP and VOUTN. The loop bench's probes sit on the load side of the outputs, so they cut the common-mode loop. With the sense inside the cell the CMFB closes ahead of the probes and the common-mode loop gain never reaches 0 dB (gurpa/measure/loop_post.py; doc/design_review.rst F9). |

VINP drives VOUTP without inversion. In the amplifying phase the summing node of side P (TOPP) drives VINN.

### Devices at tt

Run op-2: ngspice operating point of the schematic cfcs_opamp in the ac bench's circuit at tt (mos_tt, 27 C,
3.3 V), commit dd52608. W and L from `designs/stage1.toml`; ID and gm/ID from the operating point.

| device | role | type | W um | L um | fingers | ID uA | gm/ID 1/V |
|---|---|---|---|---|---|---|---|
| MTAIL | m_tail | nmos | 267.57 | 1.00 | 54 | 659.3 | 8.3 |
| MIN1, MIN2 | m_in | nmos | 45.10 | 0.45 | 10 | 329.7 | 8.5 |
| MNC1, MNC2 | m_ncas | nmos | 116.28 | 0.45 | 24 | 329.7 | 12.8 |
| MPC1, MPC2 | m_pcas | pmos | 226.78 | 0.40 | 46 | 329.7 | 9.3 |
| MLD1, MLD2 | m_load | pmos | 119.40 | 0.50 | 24 | 329.7 | 6.2 |
| MCS1, MCS2 | m_cs | pmos | 110.52 | 0.40 | 24 | 496.2 | 5.9 |
| MSK1, MSK2 | m_sink | nmos | 34.16 | 0.50 | 8 | 496.2 | 5.9 |

The first stage runs 6 % under the sizer's 350.9 uA (MTAIL at VDS 0.47 V against its replica's VGS), the second
6 % over its 461.1 uA (MCS at VSD 1.8 V against its diode replica MRX); gurpa predict counts both through the
tables (3 % and 6 % at tt). The VDD current of the bench at tt is 1.878 mA, the 10 uA into IBIAS included.

The devices beyond the signal path follow the rules of doc/sizing-stage1.md, "Bias and switch rules".
tests/test_bias.py holds the replica rule on the committed design and on the bias sizer's own output, RS against
20 times the second stage's output resistance at every corner, and the two resistors' formula against ngspice
within 0.5 %.

### The stage's switches

The loop bench instantiates the PHI2 switches of d = 1 at the sizes of gurpa/sizing/switches.py: s_fb on C1's
bottom plates, s_refp from C2P to VREFP and s_refn from C2N to VREFN. Every switch of the stage, with its kind, is
in doc/stage1.md.

| switch | joins | target at every corner | NMOS W um (fingers) | PMOS W um (fingers) |
|---|---|---|---|---|
| s_fb (PHI2) | C1's bottom plate to the output, VCMO +- 0.55 V | R_on C1 <= 0.1 / (2 pi fc); 69.8 ohm at the tightest corner | 71.70 (15) | 179.28 (36) |
| s_refp (PHI2) | C2P's bottom plate to VREFP 2.0 V | the same | | 167.62 (34) |
| s_refn (PHI2) | C2N's bottom plate to VREFN 1.0 V | the same | 43.65 (9) | |

The targets and the R_on look-up are in doc/sizing-stage1.md, "Bias and switch rules". At ss_hot, 1.5 V, the
drawn s_fb devices' R_on reads 242.3 ohm (NMOS) and 502.9 ohm (PMOS) from the tables against 237.9 and 534.4 ohm in
ngspice (tests/test_bias.py).

## Gain and loop margins per corner

Predictions: `gurpa predict` (predict-3, build/predict/stage1.csv). Simulated: run so-11, `signoff run
signoff/cfcs_stage1.toml` on the extracted cfcs_opamp and cfcs_caparray.

| corner | DC gain predicted dB | DC gain simulated dB | pred_delta_db | PM predicted deg | pm_deg | fc predicted MHz | cm_pm_deg |
|---|---|---|---|---|---|---|---|
| tt | 88.13 | 89.74 | 1.61 | 64.0 | 62.65 | 194.1 | 82.66 |
| ss_hot | 87.05 | 89.03 | 1.98 | 67.6 | 65.39 | 141.3 | 83.53 |
| ff_cold | 85.45 | 88.19 | 2.75 | 61.1 | 58.86 | 229.6 | 80.89 |
| tt_hot | 86.90 | 88.44 | 1.55 | 60.0 | 57.62 | 151.8 | 76.39 |
| row | >= 75 | | <= 3 | | >= 55 | | >= 55 |

Every row is met at every corner. The predicted margin is the loop gain of the half circuit
(doc/sizing-stage1.md), measured at the output as the loop bench measures it; it reads 1.4 to 2.4 deg over the
extracted figure, the share of the wiring. The predicted gain reads 1.5 to 2.8 dB under the bench; the largest gap,
ff_cold, comes from the bias voltage VBNC of the narrow diode MBNC (0.79 um), which the tables, drawn at 10 um,
place 0.13 V low.

## Benches

Both benches are plain ngspice decks on the extracted cells. signoff supplies the models, the corner and the
cells; each deck prints its figures as `name = number`, and a post script in gurpa/measure/ reads the files the
deck writes into its run folder and prints more figures. A post script runs from the project's root with
SIGNOFF_DIR naming the run folder and SIGNOFF_CORNER the corner. It prints its figures as `name = number` on stdout
and every message on stderr. It prints no figure and exits 1 on a missing, short or garbled file, on a word, NaN
or infinity where a number belongs, and on a prediction file without the corner's row or column.

AC data are written with `wrdata` with wr_singlescale and wr_vecnames unset. ngspice-45 then writes one row per
frequency and three columns per complex vector (the frequency, the real part, the imaginary part), so two vectors
give `f re(v1) im(v1) f re(v2) im(v2)`. The reader (gurpa.measure._post_io) takes exactly that layout, with at
least 10 rows, a scale column equal to the first and rising frequencies.

### ac

The ac bench holds the inputs at VCMI by a DC loop from the outputs: EDM senses VOUTP - VOUTN without loading
them, and EIP, EIN apply minus half of it to each input about VCMI. VDIF drives the inputs differentially through
EDP and EDN. The sense ports are tied to the outputs, and IBIAS takes 10 uA from VDD. One `tf v(vinp,vinn) vdif`
gives the operating point and the small-signal DC transfer in one solve. With the loop closed at unity feedback,
v(vinp,vinn) / vdif = 1 / (1 + A), so the open-loop DC gain is A = 1 / transfer_function - 1, and a transfer
outside 0 .. 1 means that the loop is not negative feedback through a gain. At that operating point EOCM
forms the output common mode, ROCM (1 ohm to VCMO) carries its distance from VCMO as a current, and the VDD
source's current is the opamp's, the reference included.

| figure | from | meaning |
|---|---|---|
| ocm_err_v | deck | (VOUTP + VOUTN)/2 - VCMO at the operating point, V |
| idd_ma | deck | current from the VDD source at the operating point, the 10 uA into IBIAS included, mA |
| dc_gain_db | ac_post | 20 log10(1 / transfer_function - 1) |
| pred_delta_db | ac_post | \|predicted dc_gain_db - dc_gain_db\|, dB |
| idd_pred_pct | ac_post | 100 (idd_ma / predicted idd_ma - 1), signed |

The deck writes `print transfer_function ocm_err_v idd_ma > op_out.txt`, three `name = value` lines in that
order, and gurpa.measure.ac_post reads them. The predictions are the dc_gain_db and idd_ma columns of the corner's
row in build/predict/stage1.csv (or the file named by GURPA_PREDICT), which `make signoff` rebuilds from the design
first. Until commit ac8f5f6 the bench read the gain from an AC sweep at 0.1 Hz with the loop low-passed by a 1 GH
inductor. On the same cells the transfer reads that sweep's gain within 0.001 dB at every corner (runs ac-0 and
ac-1) from one operating point instead of two. At tt the sweep of run so-10 sat on the transient fallback's state
and read 89.81 dB; the transfer's operating point is found by source stepping and reads 89.74 dB.

The predicted current counts both stages at their mirrored currents and every bias and CMFB branch through the
tables (gurpa.sizing.predict.supply_current). It reads the extracted opamp's current 1.15 to 1.36 % low (run
ac-1), and the project's row idd_pred holds the signed difference within 2.5 %. That bound leaves 1.1 points over
the worst corner and is tight enough that the first-stage tail drawn 5 % narrow fails it at every corner (fault
tail_5pct_narrow, run fault-tail-1). A 10 % bound would pass that fault. The row ocm_err holds the output common
mode within the 0.1 V of headroom that the sizer keeps above vdsat at the swing's ends.

| corner | ocm_err_v mV | idd_ma simulated | idd_ma predicted | idd_pred_pct | with the tail 5 % narrow: idd_ma, idd_pred_pct |
|---|---|---|---|---|---|
| tt | -4.31 | 1.8774 | 1.8522 | +1.36 | 1.7921, -3.24 |
| ss_hot | -0.27 | 1.8523 | 1.8292 | +1.27 | 1.7612, -3.72 |
| ff_cold | -1.37 | 1.8845 | 1.8631 | +1.15 | 1.8045, -3.15 |
| tt_hot | -12.31 | 1.8826 | 1.8579 | +1.33 | 1.7908, -3.61 |
| row | within +-100 | | | within +-2.5 | |

The narrow tail takes 85 uA at tt, more than its own 5 % of the first stage's 659 uA: with less tail current the
first stage's output common mode moves, and CMFB1 and the second stage follow. tests/test_ac_op.py runs the deck
on the schematic at tt and holds the prediction to it within 2.5 %; tests/test_ac_post.py runs it on an ideal
stand-in of known gain, current and common mode.

### loop

The loop bench closes the amplifying phase: the extracted opamp and array, the PHI2 gates at the design's sizes
(d = 1, s = 1: C1 to the output, C2 to VREFP on side P and VREFN on side N), the summing node of side P on VINN,
and the next stage's C1 + C2 as one cap_cmim per output (tests/test_benches.py holds the sizes to the design).
1 Gohm from each summing node to VCMI and 1 Tohm from each output to its summing node set the operating point.

The loop is broken at each opamp output, between the opamp's pin node (op_p, op_n) and the load side (ld_p,
ld_n), which carries the feedback network, the next stage's load and everything else the output drives. A voltage
source (vprb) and a current source (iprb) sit in each output, both at 0 V and 0 A of DC, on the opamp's side of
the sense ports, so that they cut the common-mode loop as well. One probe in a fully differential loop measures
neither loop, because the loop seen from one output holds both modes. Driven in antiphase (+1, -1) the two probes
give the differential loop, in phase (+1, +1) the common-mode loop. A CMFB that senses the output inside the cell,
ahead of op_p and op_n, would close without the probes, and T_cm would then hold only the common-mode path through
the array (it does not reach 0 dB, and the post script fails).

The control block runs four AC analyses (dm and cm, voltage and current injection) from 1 kHz to 100 GHz at 20
points per decade, and writes v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n) of each into loop_dm_v.txt,
loop_dm_i.txt, loop_cm_v.txt and loop_cm_i.txt. tests/cases/loop_twopole_fd.sp carries the same block, and a test
compares the two. For one mode, per unit of injection, v = (v(ld_p) +- v(ld_n))/2 and i = (i(vprb_p) +-
i(vprb_n))/2 (minus for the differential mode), with i(vprb) the current from op through the probe to ld. The
voltage run gives v1, i1, the current run v2, i2, and

    X = 2 (i1 v2 - v1 i2) - v1 - i2,        T = X / (1 - X)

which is the loop-based two-port method of Tian, Visvanathan, Hantgan and Kundert ("Striving for small-signal
stability", IEEE Circuits and Devices Magazine, January 2001), written for the current injected on the ld side.
With the rest of the circuit as a two-port at the cut (port 1 at op, port 2 at ld), T = (y12 + y21)/(y11 + y22),
independent of the probe's orientation, and 1 + T is zero at the closed loop's natural frequencies. The voltage
run alone, -v(op)/v(ld) = (y12 + y22)/y11, would count the load as gain.

| figure | meaning |
|---|---|
| pm_deg, fc_mhz | differential loop: 180 deg + phase of T_dm where \|T_dm\| = 1, and that frequency |
| cm_pm_deg, cm_fc_mhz | the same for the common-mode loop T_cm |

The phase of T is unwrapped from the lowest frequency. At each 0 dB crossing the frequency is interpolated
linearly in log f, and the phase at the same fraction of the step; with several crossings the least margin is
taken. gurpa.measure.loop_post fails when a voltage run's probe voltage is not the injected +-1 V or a current
run's is not 0 V (to 1e-6 of the node voltage), when T is not finite or is zero, when \|T\| is under 0 dB or its
phase more than 45 deg from 0 at 1 kHz, when \|T\| never crosses 0 dB, or when it is still at or above 0 dB at
100 GHz, where a crossing past the sweep would go unseen.

Below 1 kHz the operating-point resistors take part in the loop: with the array they add a zero at 0 Hz and a pole
near 80 Hz, whose phase at 1 kHz is under 5 deg. The loop's first pole lies near 16 kHz at tt (194.1 MHz crossover
over a loop gain of 81.5 dB, predict-3) and turns the phase by 3.5 deg at 1 kHz, so T starts well inside the 45 deg
that the margin rule allows. At 20 points per decade the two-pole case deck reads 70.9865 deg at 37.2369 MHz and
44.0999 deg at 275.7158 MHz against the closed form's 71.0006 deg at 37.2486 MHz and 44.0896 deg at 275.8086 MHz
(ngspice-45).

### Operating point

Both decks skip gmin stepping (`.option gminsteps=0`). On the resized cell it failed at every corner, and
ngspice's transient fallback then took about 8 CPU-minutes for the loop bench at ff_cold (run so-9) and stopped 1.4
deg of margin away from the operating point that source stepping finds. Source stepping now comes first; where it
fails too, the transient fallback remains (the ac bench at tt, with a balanced state whose gain lies within 0.08 dB
of the operating point's; at the cross corner ss_cold the loop bench's first run sits on it, run cross-1).

## Cross corners

Run cross-1 (tests/cases/cross_corners_0a173d3.csv): signoff's ac and loop decks of run so-10 on the extracted
cells with their corner lines changed, once, outside CI. The two passive cases were run at 27 C and 3.3 V, and at
-40 C, 3.3 V and 125 C, 3.0 V as well.

| case | mos | temp C | VDD V | res, cap | DC gain dB | pm_deg | cm_pm_deg |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | -40 | 3.3 | typ | 90.33 | 61.99 | 84.70 |
| ff_hot_low | ff | 125 | 3.0 | typ | 86.82 | 62.03 | 80.31 |
| ss_passive_bcs | ss | 27 | 3.3 | bcs | 90.30 | 58.74 | 79.10 |
| ff_passive_wcs | ff | 27 | 3.3 | wcs | 88.83 | 64.44 | 85.40 |
| ss_passive_bcs, cold | ss | -40 | 3.3 | bcs | 90.24 | 59.17 | 81.36 |
| ss_passive_bcs, hot | ss | 125 | 3.0 | bcs | 88.77 | 56.71 | 76.47 |
| ff_passive_wcs, cold | ff | -40 | 3.3 | wcs | 88.32 | 61.32 | 87.09 |
| ff_passive_wcs, hot | ff | 125 | 3.0 | wcs | 86.91 | 65.62 | 83.43 |

Every row holds; the least margin is 56.71 deg with slow devices, small passives, 125 C and 3.0 V, 1.7 deg above
the row. At ss_cold and the cold passive case the loop deck's transient state is no operating point (outputs at
1.02 and 2.00 V), so the table gives the figures of the same deck with a .nodeset of that state, from which Newton
reaches the operating point. The settle probe ran at the two passive cases that have device tables (125 C, 3.0 V
and -40 C): its worst error at 18 ns is -84.1 and -95.6 uV. The other cross cases have no tables, so the probe's
switch resistances cannot be looked up there.

## The first stage's CMFB and the output common mode

No row reads the CMFB1 loop: it closes inside the cell, ahead of any probe. Run tran-1 (doc/design_review.rst) stepped the
loop bench's circuit on the schematic of the design before the resize (commit f06ac1e): VCMO up by 50 mV at 100 ns, VREFP up by 100 mV at 200 ns, 0.05 ns step.

| corner | X common mode, p-p at 350-400 ns | output common mode, p-p at 350-400 ns | output common mode above VCMO | differential output after the VREFP step |
|---|---|---|---|---|
| tt | 0.15 uV | 1.9 uV | 22.3 mV | -99.994 mV |
| ff_cold | 0.03 uV | 0.09 uV | 37.1 mV | -99.993 mV |
| tt_hot | 0.03 uV | 0.07 uV | 13.0 mV | -99.993 mV |

Neither loop rings on. The differential output moves +19 mV first (the step couples through the array before the
loop answers) and then settles to its final value; its least value over 200-300 ns lies within 0.3 uV of it.

The output common mode sits 13 to 37 mV above VCMO: CMFB2's loop gain is finite (its pair drives diode loads). The sizer's headroom plan keeps 0.1 V above vdsat at the swing's ends; 37 mV of it is taken at
ff_cold.

Before the resize the sizer's margin read 9 to 12 deg under the extracted figure (doc/design_review.rst F13), from a
pole sum that counted the PMOS cascode node, off the signal path in a telescopic stage, and left out the PHI2
gates' capacitance. The half circuit replaces it; its closed forms are tested in tests/test_sizing.py.

## Layout

The cell is 108.37 um x 105.895 um = 11,476 um2 (so-10; before the resize it was 63.45 x 107.82 um = 6,840.9 um2,
so-7). signoff: drc, lvs and pex pass (so-10); `make check-layout` passes the input pair's guard ring, and the
planted fault no_pair_ring (tests/faults/no_pair_ring.patch, the ring left out) fails it in signoff's faults check.

The devices are drawn element by element from the circuit, so a change of the design or of the circuit changes
the layout. The network draws its switches, gates and drivers with the same row code, from its own row table and
mirror seeds (doc/stage1-layout.md). The kit PCells nmosHV and pmosHV are placed once per device or half device,
with w equal to the finger count times the finger width. The resistors use the rppd and rhigh PCells, the
capacitors cmim, the taps ptap1 and ntap1, and the via stacks via_stack. Everything else is drawn as boxes.

### Floorplan

The rows are stacked from bottom to top and are symmetric about the mirror axis at x = 0. The widths below are
the device extents of each row, end dummies included, as gurpa.sizing.area.opamp_rows gives them for the design of
commit 33758d1.

| Row | Kind | Elements | Width (um) |
|---|---|---|---|
| caps | passive | cap_cmim of 15 um a side or more (CC1, CC2) | 55.52 |
| passive | passive | r_z (rppd), r_s (rhigh), the smaller cap_cmim (CS1, CS2) | 50.40 |
| cmfb | NMOS | m_ref, m_bsink, m_c1tail, m_c1pair, m_bnc, m_invn, m_so | 66.10 |
| sink | NMOS | m_tail, m_sink, m_c2dio (gate VCF2) | 105.91 |
| pair | NMOS in a p+ guard ring | m_in as MIN1 MIN2 MIN2 MIN1, halves of nf/2 fingers | 27.22 |
| ncas | NMOS | m_ncas | 50.46 |
| load | PMOS | m_load, m_c1dio (gate VCF1), m_bp, m_c2tail, m_c2pair | 87.11 |
| pcas | PMOS | m_pcas, m_bpc, m_rx, m_invp, m_sx | 95.56 |
| cs | PMOS | m_cs | 44.74 |

Two elements of one role form a mirror pair when their nets map onto each other. The map is seeded with the port
pairs NAMEP and NAMEN (VINP and VINN, VOUTP and VOUTN, and so on) and grows from the pairs found. MIN1 and MIN2
add A1 and A2, MNC1 and MNC2 add X1 and X2, and so on. In each row the side-1 element is placed left of the axis
and its mirror image, drawn mirrored, right of it. Elements that map onto themselves or have no partner are
placed in the middle.

A pair on one gate net with an even finger count is split into halves of nf/2 fingers and interleaved as A B left
of the axis and the mirror image with the sides exchanged right of it. The input pair is drawn as A B | B A, a
common-centroid quad. Each transistor row ends in a dummy at each side (ng 1, with gate, source and drain on the
row's rail), which the LVS drops as a shorted dummy.

### Device drawing

A transistor is drawn with its PCell at the origin and its fingers vertical. A GatPoly bar runs over the finger
tops with a Cont row and a Metal1 bar. The source and drain strips (the PCell's Metal1) get a Via1 pad at their
top, and the gate gets a Via1 pad at the bar's right end, 0.56 um past the last strip.

A resistor longer than 12 um is drawn as an even number of straight PCells (b = 0) in series, so that both
terminals are at the top. The segments are joined by Metal1 bars at alternate ends. The LVS merges them and
compares the summed length, while the simulation adds two contact ends per segment. The segments are therefore
shortened until their sum has the design's resistance by the project's resistor model.

The top plate of a cap_cmim rises on TopMetal1 to a Metal2-TopMetal1 via stack above the plate, and its bottom
plate rises on a Metal5 tab to a Metal2-Metal5 stack.

### Routing

Each net of a row is one horizontal Metal3 track in that row's channel, and every terminal reaches its track on a
vertical Metal2 stub with a Via2 at the track. The channel of a transistor row runs over the row itself, from half
a track space above the row's bottom to half a track space below the next row. The next row moves up when the
tracks need more height than the row. The channel of a passive row lies above it, because its via stacks hold
Metal3 pads.

A net in more than one channel has one vertical Metal4 spine, with a Via3 at each of its tracks. The side-2 spines
are placed at the mirror x of the side-1 spines, and the tracks of a mirror pair share a level where they do not
overlap. The supplies are routed first and drawn 1 um wide.

### Rows, wells and taps

A tap strip is placed under each row, ptap1 under NMOS rows and a 1 um wide ntap1 under PMOS rows, and it is
joined to the row's rail by a stub at each end. One NWell box covers each run of PMOS rows, because NWells merged
into steps would generate nBuLay notches (NBL.b 1.5 um). One ThickGateOx box covers each transistor row. The input
pair's guard ring (Activ, pSD, Cont and a closed Metal1 ring) joins VSS by a stub at each top corner.

The rows follow each other without a gap, except for 0.2 um between an NMOS row and a PMOS row above it and
0.3 um above the guard ring.

### Pins

Each port is labelled on its lowest Metal3 track. A port that no element uses gets a Metal3 pad of its own above
the cell.

`gurpa.sizing.area.opamp_area_m2` rebuilds the rows from the circuit with the generator's rules and router (gurpa/geometry/opamp.py)
and gives the drawn box exactly (tests/test_layout_opamp.py::test_area, tests/test_area_opamp.py, three resized
cases as well). The search still ranks devices on their footprint sum, 2,973 um2 for the opamp's devices here.

## Budget

CPU time (user + sys) of one ngspice run of each bench at each corner on the extracted netlists (ac: run ac-1;
loop: run so-10, commit dd52608; the run folders' decks rerun one at a time, 8 cores shared with other work):

| bench | tt | ss_hot | ff_cold | tt_hot | budget (architecture, section 13) |
|---|---|---|---|---|---|
| ac | 4.0 s | 2.9 s | 6.6 s | 5.1 s | 0.25 CPU-min (15 s) |
| loop | 24.0 s | 20.0 s | 28.2 s | 21.8 s | 1 CPU-min (60 s) |

Source stepping takes most of it: the decks of the design before the resize ran in 0.65 to 0.77 s, with a direct
operating point. The ac bench's AC sweep needed a second operating point after the first (5.6 to 12.1 s with the
sweep alone, 8.6 to 16.8 s with the operating point printed as well); one transfer analysis serves both.
