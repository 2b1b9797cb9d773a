# The first stage: cfcs_stage1

cfcs_stage1 is the first residue stage of the pipeline: a fully differential 1-bit stage with CFCS, C1 and C2
per side, and the two-stage opamp cfcs_opamp. Its top cell holds cfcs_network (the switches, their logic and
drivers, and the array cfcs_caparray) on the left and cfcs_opamp on the right. Both cells are generated from
`designs/stage1.toml`: the circuits are gurpa/circuits/network.py, the SPICE writer gurpa/netlist/network_spice.py
and the GDS writers gurpa/layout/network_gds.py and gurpa/layout/stage_gds.py. The opamp is described in
doc/opamp-stage1.md and the array in doc/caparray.md. Runs are named in doc/design_review.rst.

## Ports

| port | function |
|---|---|
| VSP, VSN | sampled input, driven by the bootstrapped switch in PHI1 |
| VOUTP, VOUTN | residue |
| VREFP, VREFN | references, 2.0 V and 1.0 V |
| VCMI | top-plate reset level, 1.4 V, the opamp's input common mode |
| VCMO | output common mode, 1.5 V |
| D | the comparator's decision |
| S | the CFCS swap bit, s[n] |
| PHI1, PHI1E, PHI2 | clocks, 0 to VDD |
| IBIAS | 10 uA into the port |
| VDD, VSS | supplies |

## Circuit

In PHI1E the summing nodes TOPP and TOPN are held at VCMI, and in PHI1 the bottom plates of C1 and C2 follow VSP
and VSN. PHI1E opens first, so the stage samples on its bottom plates at the fall of PHI1E. In PHI2 the feedback
capacitor joins the output and the other capacitor the reference that D picks (the thesis, Table 2.2):

| d | s | feedback (side P and N) | other capacitor, side P | other capacitor, side N |
|---|---|---|---|---|
| 0 | 0 | C1 | C2 to VREFN | C2 to VREFP |
| 0 | 1 | C2 | C1 to VREFN | C1 to VREFP |
| 1 | 0 | C2 | C1 to VREFP | C1 to VREFN |
| 1 | 1 | C1 | C2 to VREFP | C2 to VREFN |

The residue is 2 Vin - (2d - 1) Vref for either value of s. The opamp's PHI1 reset (VOUTP to VOUTN and X+ to X-)
takes the PHI1 port.

### Switches

Each bottom plate has four switches and each summing node one. Every switch is at the shortest L, and its kind
follows its channel's voltages (doc/sizing-stage1.md, "Bias and switch rules"). Widths in um, fingers in brackets:

| switch | count | joins | phase | kind | NMOS | PMOS |
|---|---|---|---|---|---|---|
| s_in | 4 | a bottom plate to VSP or VSN | PHI1 | tg | 7.94 (2) | 19.84 (4) |
| s_top | 2 | TOPP or TOPN to VCMI | PHI1E | tg | 16.88 (4) | 8.44 (2) |
| s_fb | 4 | a bottom plate to its side's output | PHI2, feedback | tg | 71.70 (15) | 179.28 (36) |
| s_refp | 4 | a bottom plate to VREFP | PHI2, reference | pmos | | 167.62 (34) |
| s_refn | 4 | a bottom plate to VREFN | PHI2, reference | nmos | 43.65 (9) | |

### Logic and drivers

The gates are static CMOS of sg13_hv devices, 1 um NMOS and 2 um PMOS, drawn by the project. X = D XNOR S comes
from an AOI22 on D, S and their inverses. Six NAND gates form the PHI2 controls, and each control drives its
switches through an inverter chain whose last inverter gives the true line (NMOS gates) and the one before it the
complement (PMOS gates).

| control | high when | switches | driver |
|---|---|---|---|
| K1, K1B | PHI1 | s_in | drv_in: 4 inverters from PHI1 |
| K1E, K1EB | PHI1E | s_top | drv_top: 2 inverters from PHI1E |
| KF1, KF1B | PHI2 and X | s_fb of C1P and C1N | drv_fb: NAND2, 3 inverters |
| KF2, KF2B | PHI2 and not X | s_fb of C2P and C2N | drv_fb |
| KR1H, KR1HB | PHI2, not X, D | C1P to VREFP, C1N to VREFN | drv_ref: NAND3, 3 inverters |
| KR1L, KR1LB | PHI2, not X, not D | C1P to VREFN, C1N to VREFP | drv_ref |
| KR2H, KR2HB | PHI2, X, D | C2P to VREFP, C2N to VREFN | drv_ref |
| KR2L, KR2LB | PHI2, X, not D | C2P to VREFN, C2N to VREFP | drv_ref |

Inverter widths of each driver, first to last, NMOS / PMOS in um:

| driver | inverters |
|---|---|
| drv_in | 1.00 / 2.00, 1.00 / 2.00, 4.56 / 9.12, 2.08 / 4.16 |
| drv_top | 1.28 / 2.55, 2.21 / 4.42 |
| drv_fb | 1.00 / 2.00, 20.60 / 41.22, 9.38 / 18.76 |
| drv_ref | 1.00 / 2.00, 9.36 / 18.72, 2.86 / 5.72 |

tests/test_network_circuit.py evaluates the logic at switch level for all eight values of D, S and PHI2 against
the table above.

## Clocks

T = 40 ns. Every edge lasts 100 ps in the benches.

| signal | high | note |
|---|---|---|
| PHI1E | 0 to 18.0 ns | its fall is the sampling instant |
| PHI1 | 0 to 18.5 ns | bottom plates open after the top plates |
| PHI2 | 20.0 to 38.5 ns | amplifying phase |
| next stage's PHI1E | 20.0 to 38.0 ns | the next stage samples at its fall |
| next stage's PHI1 | 20.0 to 38.5 ns | |

```
          0        18.0 18.5  20.0                     38.0 38.5 40.0
PHI1E     ‾‾‾‾‾‾‾‾‾‾‾‾|___________________________________________|‾‾
PHI1      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________________________________|‾‾
PHI2      ____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________
next PHI1E ___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________
                                                           ^ read
```

The settle row reads the residue at 38.0 ns, 18.0 ns after PHI2 rises, where the next stage's top plates open.
The settle bench finds both edges in each run's own waveforms and fails unless the read instant is the next
stage's PHI1E fall and PHI2's rise plus 18.0 ns within 1 ps (tests/test_settle.py, which also shifts each edge
by 0.5 ns and sees the bench fail).

## Benches

Three benches drive the extracted cfcs_stage1 from its ports: settle and settle_offset are command benches
(`python3 -m gurpa.measure.settle settle` and `... offset`), because the offset runs need a copy of the netlist
with a source in series with the input pair's gates; supply is the plain deck `benches/supply.sp`. All hold the
levels of `specs/stage1.toml`, swing D, S and the clocks between 0 V and the corner's VDD with 100 ps edges, and
run one ngspice thread each.

### The next stage's load

Each output drives C_next = 0.5 (C1 + C2) behind the next stage's bottom-plate switch, with the top-plate
parasitic of the settle probe on the far plate and the next stage's PHI1E gate from there to VCMI. The switches
are conductances that follow their clock over the edge, with the values of `gurpa.sizing.network.drawn_network`
at the corner: r_bot is this stage's s_fb scaled by 1 / next_scale, and r_top the PHI1E gate at its sizing bound.
During the next stage's PHI2 (this stage's PHI1) its bottom plates are held through 1 mohm at VCMO +/- p/2 and its
top plates at VCMI, p being the predecessor: 0 V or the opposite of the coming residue. The load keeps that charge
until it reconnects at PHI2.

### settle

| conversion | Vin / Vref | d | ideal residue, V |
|---|---|---|---|
| p098 | +0.98 | 1 | +0.96 |
| n098 | -0.98 | 0 | -0.96 |
| p002 | +0.02 | 1 | -0.96 |
| n002 | -0.02 | 0 | +0.96 |
| p005 | +0.05 | 0 | +1.10, a comparator error |

The full form runs every conversion with s = 0 and 1 and both predecessors, 20 cases named like p098_s1_zero,
in one continuous transient with the full-scale residues alternating in sign. CI runs the short form: p098_s0,
n098_s1, p002_s1, n002_s0 and p005_s0, all from the opposite residue, which covers every (d, s) with both residue
signs and the comparator error. `make characterise` runs the full form (GURPA_FORM=full).

error_pct is 100 |v_out - v_ideal| / (G_before x 2 V) at the read instant, v_out = VOUTP - VOUTN and v_ideal
= 2 Vin - (2d - 1) Vref, the worst case. pred_log2_ratio is |log2(settle_error_pct / error_pct)| with the
prediction of `gurpa predict` for the corner. Every case is written to settle_cases.csv in the run folder, and the
worst is named in the log.

Numerics: reltol 1e-5 and a 200 ps maximum step. On the schematic stage the reads lie within 0.52 uV (tt) and
1.78 uV (ss_hot) of the same run at a 5 ps step, and within 0.26 uV of reltol 3e-6 at 20 ps. A conversion reads
the same within 0.35 uV after any other and as the first period from the operating point, so the transient needs
no warm-up period.

### settle_offset

The same conversions with a source of +3 and -3 sigma(Vos) in series with the gate of every MOS whose gate is on
TOPP. sigma(Vos) is the column sigma_vos_mv of build/predict/stage1.csv, 2.293 mV, so the source is +/-6.879 mV.
`gurpa.measure.stage_netlist.add_gate_offset` makes the copy; in a flat extracted netlist the wiring pieces
TOPP__* count as TOPP, and a netlist in which no such gate is found fails the bench. Each case has a held twin,
PHI2 held 60 ns (the output moves by under 0.15 uV over the last 10 ns of the hold), and the nominal stage has its
own twins. offset_dyn_pct is 100 (|v_read - v_held| + |v_held,nom - v_ideal|) / (G_before x 2 V), the worst over
both offsets and the cases: the PHI2 recovery from the offset plus the nominal static error. The short form takes
p098_s0 and p005_s0 from the opposite residue. The full form runs every conversion and s from the opposite residue
and the nominal run from both predecessors, and fails if the nominal run is worse from the predecessor that the
offset runs leave out by more than 2 uV.

Before it reads a run, the bench finds the edges of PHI2 and of the next stage's PHI1E in the run's waveform file
and checks the read instant against them. A run fails the bench when ngspice exits non-zero or prints an error,
when a file is missing or holds a word where a number belongs, when the edges are not one per period, when a held
output still moves by more than 2 uV over its last 10 ns, or when sigma_vos_mv is missing.

Every netlist that the bench simulates has its parallel MOS instances merged first (`merge_parallel`): instances
of one subcircuit with the same nets, model and parameters become one instance whose m is their sum. On the
extracted cfcs_opamp this turns 404 instances into 87, and the ac bench reads the same to every printed digit.

### supply

Three conversions (Vin +0.98, -0.98, +0.98 Vref with d = 1, 0, 1 and s = 0, 1, 0) with the next stage's network
at its tt values; idd_ma is the average current from the VDD source over the last two periods, the 10 uA into
IBIAS included. The row holds at tt.
