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
