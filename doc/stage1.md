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
| VSP, VSN | sampled input, driven by the bootstrapped switch in PHI1. The settle, settle_offset and mc figures are taken with VSP and VSN driven by ideal sources. The bootstrapped switch's share of the sampling path is not set yet: with a source resistance R such that R (C1 + C2) = 1 ns the settle conversions fail at tt, tt_hot and ss_hot |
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

## Layout

![cfcs_stage1](figures/cfcs_stage1.png)

The network on the left, its switch, gate and driver rows beside the array, and the opamp on the right, drawn
from designs/stage1.toml (`make picture`, doc/figures/stage1_layout.py). The two top-plate gates stand in a column
between the rows and the array, each level with its summing node's bus, so that no switching net runs beside TOPP
or TOPN. The summing nodes come down the array's right dummy column and reach the opamp on TopMetal2 over a
TopMetal1 VSS plane, their wires equally long, and VDD and VSS run as TopMetal2 straps over both cells, each as far
from its summing node's wire as the other. The array's right half is its left half turned about the centre with
the sides exchanged (doc/caparray.md, section Unit placement), so its top-plate wiring is alike on both sides. TOPN
carries one dead end that makes up the opamp's own input asymmetry. doc/stage1-layout.md gives the rows, the
wiring and the extracted couplings.

| cell | size um | area um2 |
|---|---|---|
| cfcs_caparray | 88.62 x 94.92 | 8,412 |
| cfcs_opamp | 108.37 x 105.90 | 11,476 |
| cfcs_network | 171.58 x 106.09 | 18,203 |
| cfcs_stage1 | 284.95 x 107.03 | 30,498 |

signoff drc, lvs and pex pass on all four cells (run bal-3); LVS compares every device of the stage with its size,
the array and the opamp included, and `make check-antenna` passes on all four.

## Benches

Five benches drive the extracted cfcs_stage1 from its ports. settle, settle_offset, noise and mc are command
benches (`python3 -m gurpa.measure.settle settle`, `... offset`, `python3 -m gurpa.measure.noise` and
`python3 -m gurpa.measure.mc`), because the offset runs need a copy of the netlist with a source in series with
the input pair's gates, the noise bench takes the next stage's load at the corner from the sizer and sizes its
sampled draws from a capacitance that its first deck measures, and the mc bench needs the nominal twins of each
sample. supply is the plain deck `benches/supply.sp`. All hold the levels of `specs/stage1.toml` and run one
ngspice thread each. settle, settle_offset, mc and supply swing D, S and the clocks between 0 V and the corner's
VDD with 100 ps edges, while noise holds the stage in PHI1 or PHI2.

### The next stage's load

Each output drives C_next = 0.5 (C1 + C2) behind the next stage's bottom-plate switch, with the top-plate parasitic
of the settle probe on the far plate and the next stage's PHI1E gate from there to VCMI. The switches are
conductances that follow their clock over the edge, with the values of `gurpa.sizing.network.drawn_network` at the
corner: r_bot is this stage's s_fb scaled by 1 / next_scale, and r_top the PHI1E gate at its sizing bound. During
the next stage's PHI2 (this stage's PHI1) its bottom plates are held through 1 mohm at VCMO +/- p/2 and its top
plates at VCMI, p being the predecessor: 0 V or the opposite of the coming residue. The load keeps that charge
until it reconnects at PHI2. The stage is meant to drive the next stage as `specs/stage1.toml` scales it (this
stage at next_scale, 0.5), whose plates each take the output through s_in at half width; the bench's conductances
are stronger than that switch and carry no capacitance, and a drawn switch of s_fb's conductance at half width is
too heavy for the stage: it fails the settle row at ss_hot.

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
PHI2 held 120 ns, and the nominal stage has its own twins. The output common mode of the extracted opamp settles
with a tail of about 34 ns, so a 60 ns hold still moved by 3.06 uV over its last 10 ns at ss_hot (run bal-3), over
the bench's 2 uV. offset_dyn_pct is 100 (|v_read - v_held| + |v_held,nom - v_ideal|) / (G_before x 2 V), the worst over
both offsets and the cases: the PHI2 recovery from the offset plus the nominal static error. The short form takes
p098_s0 from 0 V and p005_s0 from the opposite residue, because neither predecessor is the worse at every corner
(run char-1). The full form runs every conversion and s from both predecessors.

Before it reads a run, the bench finds the edges of PHI2 and of the next stage's PHI1E in the run's waveform file
and checks the read instant against them. A run fails the bench when ngspice exits non-zero or prints an error,
when a file is missing or holds a word where a number belongs, when the edges are not one per period, when a held
output still moves by more than 2 uV over its last 10 ns, or when sigma_vos_mv is missing.

Every netlist that the bench simulates has its parallel MOS instances merged first (`merge_parallel`): instances
of one subcircuit with the same nets, model and parameters become one instance whose m is their sum. On the
extracted cfcs_opamp this turns 404 instances into 87, and the ac bench reads the same to every printed digit.

### mc

A command bench (`python3 -m gurpa.measure.mc`) that signoff runs once per mismatch sample at tt, seeds 1 to 30,
with the kit's mismatch sections for the MOS devices, resistors and cap_cmim in its header. Each sample runs:

| run | clock | conversions | numerics |
|---|---|---|---|
| settle | the stage's | the settle bench's short form (p098_s0, n098_s1, n002_s0, p002_s1, p005_s0, from the opposite residue) | the settle bench's |
| held | PHI2 held 120 ns | the same conversions, each with the same predecessor | the settle bench's |
| nominal | PHI2 held 120 ns | the same, with the header's mismatch sections swapped for the nominal ones | the settle bench's |
| straddle | PHI2 held 240 ns | Vin = +/-Vref/2 and +/-Vref with d = 1 for the positive input, s = 0 and 1, from 0 V | reltol 1e-6, 1 ns step |

The twins are held as long as the settle_offset bench's. The straddle conversions are held twice as long, because
the sample's mismatch turns the output common mode's 34 ns tail differential: in run mc-probe (seed 1 on the
balanced layout) a straddle output still moved by 0.84 uV over the last 10 ns of a 120 ns hold and D_0 moved by
0.67 uV between holds of 120 and 240 ns. At reltol 1e-7 the straddle run stops on a time step too small at a clock
edge, with a 100 ps step and with gear integration too, so it runs at 1e-6, where D_s reads within 0.03 uV of
reltol 3e-7 and of a 50 ps step (mc-probe). The bench states 0.3 uV as its resolution.

settle_error_pct is the settle bench's error_pct under the sample, the worst conversion. settle_dyn_pct is the
worst of 100 (|v_read - v_held| + |v_held,nom - v_ideal|) / (G_before x 2 V): the settling under mismatch with
the nominal static error, the sample's own static shift left out. The straddle conversions give the residue
error r_s(x) = v_held - v_ideal, its even part E_s(x) = (r_s(x) + r_s(-x)) / 2 and D_s = E_s(Vref/2) - E_s(Vref),
printed as d0_uv and d1_uv. straddle is 1 when D_0 and D_1 have opposite signs and each is at least resolution_uv
(0.3 uV), and 0 otherwise, so an undecided sample counts as not straddling. Each held output must move by less
than 2 uV (twins) or 0.1 uV (straddle conversions) over its last 10 ns, or the sample fails.

CI runs the short form, which costs two periods: n098_s1 from the opposite residue as the first period from
reset, read at the next stage's sampling instant and at the end of the same held run, and its nominal twin. Up to
the read the held clock is the stage's, and a first period has no predecessor in the stage, so the read is the
settle bench's (in mc-probe the first period read 0.01 uV from the settle run's). It prints settle_error_pct and settle_dyn_pct of that
conversion only, and no straddle figures. `make characterise-mc` runs the full form of all 30 samples and
writes the tables of doc/mc-samples.md with `python3 -m gurpa.measure.mc_report`.

### supply

Three conversions (Vin +0.98, -0.98, +0.98 Vref with d = 1, 0, 1 and s = 0, 1, 0) with the next stage's network
at its tt values; idd_ma is the average current from the VDD source over the last two periods, the 10 uA into
IBIAS included. The row holds at tt.

### noise

noise.input_uvrms is the noise that the next stage samples, referred to the converter input: the stage's own
kT/C, sampled at the PHI1E fall, and the amplified noise of the PHI2 configuration, added in power. The bench runs
three decks in turn on the extracted netlist with its parallel MOS merged. The summing nodes are reached as
xdut.topp and xdut.topn, and a noiseless 1 Gohm to VCMI and 1 Tohm from each output set their operating point
where no switch does.

| deck | stage | gives |
|---|---|---|
| tracking.sp | PHI1 and PHI1E on, the bottom plates of C1 and C2 tied to VSP and VSN | C_top, the capacitance of each summing node at 1 MHz (a differential current into TOPP and TOPN); Cs, the part of it that C1 and C2 hold (PHI1E off, a differential input); the .noise of v(TOPP, TOPN) |
| phi2.sp | PHI2 on, d = 1, s = 0 | the .noise across the next stage's capacitors, each device's share of it and the operating point of every MOS |
| sampling.sp | 201 periods of the stage's clock | 200 held samples: each summing node's C_top behind a top-plate switch whose far end carries one Gaussian draw of rms sqrt(kT / C_top) per conversion, constant from the start of its tracking phase |

The next stage's load in phi2.sp is c_next and cp_next behind r_bot and r_top of
`gurpa.sizing.network.drawn_network` at the corner, as in settle, and its resistors are noiseless because their
noise is the next stage's own kT/C. Tying the bottom plates in tracking.sp leaves the sampled charge as it is,
because the bottom-plate switches open after PHI1E. Both .noise analyses run from 1 kHz to 100 GHz at 50 points
per decade.

Each held sample is (C_top / Cs) (v_TOPP - VCMI) - (C_top / Cs) (v_TOPN - VCMI) with each side's own
capacitances, divided by G_before. ktc_uvrms is their rms and its 95 % half-width is 1.96 ktc_uvrms /
sqrt(2 N), 9.8 % for N = 200. amplified_uvrms is the rms of the phi2 .noise divided by 2 G_before, and
input_uvrms = sqrt(ktc_uvrms^2 + amplified_uvrms^2) with the half-width input_halfwidth_uvrms = ktc half-width x
ktc_uvrms / input_uvrms. pred_delta_pct is 100 |noise_uvrms - input_uvrms| / input_uvrms with noise_uvrms of
`gurpa predict` for the corner, and row_margin_uvrms is 150 uVrms less input_uvrms and its half-width.

The draws are trrandom sources, which repeat with the seed of the run (signoff's `.option seed=1` at every corner),
so every corner reads the same 200 normalized draws. A trnoise source gave other values on every run with the same
seed, under `.option seed`, `set rndseed` and `setseed` alike and under signoff's start-up file (ngspice-45, run
seed-1), so it cannot give a figure with a fixed seed. The draws are sampled by the stage's network rebuilt from its
measured capacitance rather than by the extracted stage, because one conversion of the extracted stage takes 5.4 s
CPU at reltol 1e-4 and 9.7 s at 1e-5 (run noisecost-1: six conversions at tt_hot, 200 ps steps), so 200 conversions
would cost 18 to 32 CPU-min per corner.

A run fails the bench when ngspice exits non-zero or prints an error, when a file is missing or holds a word where
a number belongs, when a device noise source in either .noise is negative or not finite, when the sources do not
add up to onoise_total within 1 %, when C_top is not above Cs, when a summing node has no cap_cmim, or when the
sampled part and the tracking network's .noise differ by more than x1.19, which a factor of 2 in power (x1.41)
exceeds. `python3 -m gurpa.measure.noise_post FOLDER CORNER` reads a finished run folder again.

## Figures per corner

Run bal-3: `signoff sim signoff/cfcs_stage1.toml settle --corner C` and `... settle_offset --corner C` at each
corner on the extracted cfcs_stage1 drawn from commit 685b88f with the summing nodes balanced, the settle bench
in its short form. Errors against the ideal residue, uV (positive: the output is above it):

| corner | p098_s0 | n098_s1 | n002_s0 | p002_s1 | p005_s0 | error_pct | worst | predicted % | pred_log2_ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | -198.2 | +121.5 | -185.4 | +118.3 | -203.4 | 0.01017 | p005_s0 | 0.00516 | 0.979 |
| ss_hot | -191.3 | +185.1 | -418.3 | +343.8 | -413.5 | 0.02091 | n002_s0 | 0.00861 | 1.280 |
| ff_cold | -272.6 | +194.7 | -163.2 | +91.0 | -181.5 | 0.01363 | p098_s0 | 0.00647 | 1.075 |
| tt_hot | -159.0 | +42.6 | -171.1 | +79.4 | -183.6 | 0.00918 | p005_s0 | 0.00549 | 0.742 |
| row | | | | | | <= 0.025 | | | <= 1 |

Run so-12 read the stage before the summing nodes were balanced (commit 04822b3) at 0.01340, 0.02352, 0.01729
and 0.00880 % in the same order, with pred_log2_ratio 1.377, 1.449, 1.418 and 0.681. The full form (run char-1,
`make characterise`: every conversion and s from both predecessors, 20 cases per corner) was run on that stage
only:

| corner | error_pct, full | worst case | worst from 0 V | worst from the opposite residue | short form (so-12) | pred_log2_ratio, full | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.01346 | n098_s0_zero | 0.01346 | 0.01167 | 0.01340 | 1.453 | 508.0 s |
| ss_hot | 0.02380 | p002_s0_opposite | 0.01995 | 0.02380 | 0.02352 | 1.467 | 365.7 s |
| ff_cold | 0.01771 | n098_s0_zero | 0.01771 | 0.01614 | 0.01729 | 1.383 | 439.0 s |
| tt_hot | 0.01077 | p005_s1_opposite | 0.01042 | 0.01077 | 0.00880 | 0.973 | 370.9 s |

There, neither predecessor was the worse at every corner: 0 V at tt and ff_cold, the opposite residue at ss_hot
and tt_hot, where the short form takes it. The short form read up to 0.0020 % under the full one (tt_hot, whose
worst case, p005_s1, it does not run) and 0.0003 % under it at ss_hot.

In so-12 the held twins of the settle_offset bench still fell by 16 to 33 uV per 10 ns at 60 ns, an exponential
tail of 31 ns that the schematic stage does not show (its held output moves by 0.15 uV over the same 10 ns). Run
bis-1 took the held deck at tt apart: the schematic stage and the extracted network with the schematic opamp
settle by 45 ns, the extracted opamp with the schematic network drifts by 6 uV in 20 ns, and in the extracted
stage the tail goes when the capacitors of the output CMFB's sense resistors are left out, or when 12.7 fF is
added from TOPN to VSS. The extracted summing nodes held 106.4 fF (TOPP) and 93.7 fF (TOPN), so the output common
mode's slow settling through its sense network reached the differential output, about 260 uV of it at the read.
They now hold 106.09 and 106.11 fF (doc/stage1-layout.md, section Checks and figures). At tt, ss_hot and ff_cold
the residues moved down by 94 to 251 uV, at tt_hot by at most 103 uV. What is left, fitted on p098_s0 and
n098_s1, is a gain error of -1.0e-4 (tt_hot) to -2.4e-4 (ff_cold) with an offset of -3 to -58 uV.

settle_offset with its held twins at 60 ns (run bal-3) and at 120 ns (run so-13, `signoff run
signoff/cfcs_stage1.toml` at commit 14380c2, the same layout):

| corner | drift at 60 ns | offset_dyn_pct, 60 ns | drift at 120 ns | offset_dyn_pct, 120 ns | held_error_pct, 120 ns | CPU, 120 ns |
|---|---|---|---|---|---|---|
| tt | 1.21 uV | 0.01039 | 0.17 uV | 0.01039 | 0.00927 | 217.2 s |
| ss_hot | 3.06 uV | stops on its hold check | 0.42 uV | 0.01927 | 0.00657 | 192.7 s |
| ff_cold | 1.16 uV | 0.01394 | 0.13 uV | 0.01417 | 0.01392 | 253.9 s |
| tt_hot | 0.82 uV | 0.00928 | 0.15 uV | 0.00928 | 0.00826 | 193.2 s |
| limit | < 2 uV | <= 0.025 | < 2 uV | <= 0.025 | | |

The drift left at ss_hot with the 60 ns hold does not come from the summing nodes. Run hold-1 reran the nominal
held deck of bal-3 at ss_hot and read the first hold's last 10 ns from the middle of the next stage's PHI1E fall:
3.73 uV as drawn, 4.05 uV with every wiring capacitor on TOPP and TOPN left out, and 3.97 uV with TOPN's couplings
replaced by TOPP's, net for mirrored net. It is the output common mode's own tail of about 34 ns, and settle_offset
holds at every corner with the twins held 120 ns.

Other figures of the balanced stage (run bal-3, the supply current from the clean pass of its faults run):

| figure | value | row |
|---|---|---|
| supply.idd_ma, tt | 2.069 mA | <= 3 mA |
| cfcs_stage1.area_um2 | 30,498 | <= 40,000 |
| cfcs_stage1.wiring_fF | 3,067.8 (pex) | |
| ratio.sys_delta_pct | 0.00052 to 0.00058 | <= 0.005 |

The top-plate gate was sized by run topq-1: the short settle deck on the schematic stage at tt with the gate as an
NMOS alone read -245.9 uV on p098_s0 and -91.8 uV on n002_s0 (the same residue), with an ideal switch -86.8 and
-92.3 uV, and with the transmission gate of the design -82.1 and -93.0 uV.

## Noise

Run noise-1: `signoff sim signoff/cfcs_stage1.toml noise --corner CORNER` at each corner in turn on the extracted
stage of 685b88f with this bench, seed 1, uVrms at the converter input. sampled is ktc_uvrms and input_uvrms is
given with input_halfwidth_uvrms, both +/- their 95 % half-width, and margin is row_margin_uvrms:

| corner | C_top fF | Cs fF | sampled | tracking .noise | amplified | input_uvrms | predicted | pred_delta_pct | margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2287.0 | 2085.2 | 68.11 +/- 6.67 | 67.15 | 66.67 | 95.31 +/- 4.77 | 90.28 | 5.27 | 49.92 |
| ss_hot | 2485.6 | 2288.9 | 74.50 +/- 7.30 | 73.64 | 80.69 | 109.82 +/- 4.95 | 103.02 | 6.19 | 35.22 |
| ff_cold | 2090.1 | 1882.0 | 63.58 +/- 6.23 | 62.65 | 57.45 | 85.69 +/- 4.62 | 82.82 | 3.35 | 59.69 |
| tt_hot | 2082.8 | 1883.1 | 82.90 +/- 8.12 | 82.02 | 86.07 | 119.49 +/- 5.64 | 112.39 | 5.94 | 24.87 |
| row | | | | | | <= 150 | | <= 15 | |

Run so-13 read the balanced stage (commit 14380c2) within 0.5 uVrms of noise-1:

| corner | sampled | amplified | input_uvrms | pred_delta_pct | ngspice CPU |
|---|---|---|---|---|---|
| tt | 68.31 | 66.91 | 95.62 +/- 4.78 | 5.58 | 26.7 s |
| ss_hot | 74.70 | 80.95 | 110.15 +/- 4.96 | 6.47 | 18.1 s |
| ff_cold | 63.78 | 57.67 | 85.99 +/- 4.64 | 3.69 | 37.4 s |
| tt_hot | 83.16 | 86.38 | 119.91 +/- 5.65 | 6.27 | 22.4 s |

The noise row holds at every corner with more than its half-width to spare, 24.9 uVrms at tt_hot, and
predict_noise holds at every corner. `signoff run signoff/cfcs_stage1.toml -j 2 --only spec` (run spec-1) read the
same figures and passed both rows, and every other row that it failed is on signoff/pending. At tt_hot gurpa
predict gives 79.9 uVrms sampled and 79.0 uVrms amplified, so the model reads the amplified part 8.2 % under the
extracted stage and the sampled part 2.5 % under the tracking network.

The sampled part and the tracking network's .noise are two simulations of the same kT/C. At tt_hot the measured
capacitances give sqrt(2 kT C_top) / Cs = 80.36 uVrms. The 200 draws of seed 1 read 1.032 times the rms they are
drawn with, the same factor at every corner, and the .noise reads 1.021 times kT/C. The top-plate gates give 97.5 %
of its power, 1.6 % above kT/C, and the opamp's input pair the rest. The two differ by 1.1 % at tt_hot and by at
most 1.5 % at any corner, well inside the 9.8 % half-width.

Shares of the amplified noise power at tt_hot, from phi2.sp's device noise in noise-1 (`noise_devices.csv` in the
run folder):

| devices | share |
|---|---|
| input pair m_in | 45.8 % |
| first-stage loads m_load | 35.5 % |
| nulling resistor Rz | 5.9 % |
| second stage m_cs | 3.9 % |
| second-stage sinks | 3.6 % |
| PHI1E gates, off | 2.3 % |
| PHI2 reference gates | 1.8 % |
| PHI2 feedback gates | 0.8 % |
| cascodes and bias | 0.5 % |

The input pair and its loads give 81 % of the power. The loads give nearly as much as the pair, because their gm is
0.76 of the pair's and their excess-noise factor (sid / 4kT gm) 1.05 against the pair's 0.82. The share of the off
PHI1E gates is the shot noise of their junctions on TOPP and TOPN. A current into a summing node reaches the output
through the feedback capacitor and rises as 1/f, so this share comes from the band's 1 kHz start, while the stage
resets its summing nodes every 40 ns. No device gives a
negative or undefined noise in either deck at any corner, the fully-on hv gates included: at tt_hot the channel
noise of each top-plate NMOS is 1.28e-9 V^2 at v(TOPP, TOPN), and at the next stage's capacitors the s_fb NMOS
gives 7.4e-11, the s_refp PMOS 2.7e-10 and the s_refn NMOS 2.0e-10 V^2.

The hand calculation at tt_hot takes the opamp term of the thesis's eq. 3.4 (section 3.3.3) for the fully
differential stage with each device's own noise from the operating point of noise-1, in the band of the closed
loop (f1 = beta gm1 / (2 pi Cc)) and of the next stage's switches and capacitors (f2 = 1 / (2 pi (r_bot + r_top)
c_next)). tests/test_noise_hand.py repeats it.

| term | formula | inputs | V^2 at the output |
|---|---|---|---|
| pair and loads | S1 / (2 beta gm1 Cc) x f2 / (f1 + f2) | S1 = 8.175e-23 A^2/Hz per side (pair 4.130e-23, loads 4.045e-23), gm1 2.300 mS, beta 0.455 (Cs / 2 over the summing node's 2068 fF), Cc 902.7 fF (1003 fF at cap bcs), f1 184.6 MHz, f2 139.6 MHz | 1.862e-8 |
| second stage and sinks | 2 (S2 / gm2^2) (pi / 2) f2^2 / (f1 + f2) | S2 = 9.25e-23 A^2/Hz per side, gm2 2.330 mS | 3.22e-9 |
| PHI2 gates | 2 x 4 kT (R_ref + R_fb) (pi / 2) f1 f2 / (f1 + f2) | 86.6 and 75.7 ohm | 8.9e-10 |
| total | | | 2.273e-8 |

The total is 150.7 uVrms at the output and 75.4 uVrms at the input against 86.07 uVrms from .noise: 0.876 in rms,
where a factor of 2 either way would read 0.44 or 1.75. Rz, the off PHI1E gates and the bias devices, 8.7 % of the
power, are left out of the hand calculation.

The bench took 25.1, 19.1, 38.3 and 19.4 s of ngspice CPU at tt, ss_hot, ff_cold and tt_hot (tracking.sp 11.6 to
17.0 s, phi2.sp 6.2 to 20.6 s, sampling.sp 0.6 to 0.8 s), and the whole `signoff sim` process 33.9, 29.6, 48.9 and
30.0 s of user CPU, against the 2 CPU-min budget. The machine was shared with other runs, and an earlier run of the
same decks took 15.8 to 32.6 s of ngspice CPU per corner.

## Mismatch

Run mc-1 is `make characterise-mc` on commit 14380c2: the mc bench's full form on seeds 1 to 30 at tt. The short
form is the one of so-13, which CI runs. doc/mc-samples.md lists every sample.

| figure | short form (so-13) | full form (mc-1) | row |
|---|---|---|---|
| settle_error_pct, worst of 30 | 0.827 % (seed 29) | 0.8727 % (seed 29) | settle_mc <= 0.025 %, open |
| samples over 0.025 % | 27 | 29 | |
| settle_dyn_pct, worst of 30 | 0.01090 % | 0.01387 % (seed 29) | settle_dyn <= 0.025 %, met |
| straddle | not run | 30 of 30 | straddle, open in CI |
| sigma of D_0 and D_1 | | 198.8 and 199.2 uV | |
| least abs(D_s) | | 2.07 uV (D_1, seed 1) | resolution 0.3 uV |
| output offset, sigma over 30 | | 7.77 mV (predicted sigma(Vos) / beta 4.93 mV) | |

settle_mc is out of reach with the offset uncancelled, as predicted (doc/settle-mc-attempts.md, attempt 1). Every
sample straddles, the least of its D_s seven times the resolution, while D_0 and D_1 of the nominal stage are
9.6 and -3.5 uV (run mc-probe). The holds were checked by run mc-hold, which doubled both on seeds 1 and 2 and moved
D_s by at most 0.046 uV, and the numerics by mc-probe, where reltol 3e-7 and a 50 ps step moved D_s by at most
0.03 uV. D_s was held to the first-order charge transfer of the kit's capacitor draws of seeds 2 and 5 (run
dcheck-1): D_0 = -(Delta_P + Delta_N) Vref / 4 gives +248.8 and -170.0 uV, where mc-1 reads 254.5 and -159.4 uV.

## Faults

| fault | patch | result (bal-3) |
|---|---|---|
| drop_c1_unit | tests/faults/drop_c1_unit.patch: one C1P unit left out of the array's netlist and layout | caught: settle 1.763 to 1.789 % at every corner |
| half_input_pair | tests/faults/half_input_pair.patch: the sizer draws m_in at half its width | caught at ss_hot only: settle 0.0286 %, against 0.0136 (tt), 0.0143 (ff_cold) and 0.0225 % (tt_hot) |

The faults were run by `signoff run signoff/cfcs_stage1.toml --only faults -j 2` on the balanced stage. In so-12,
before the balance, half_input_pair read 0.0331 % at ss_hot and drop_c1_unit 1.764 to 1.796 %. half_input_pair is
caught because the stage keeps 16 % of the settle row at ss_hot, where so-12 kept 6 %. The sizer's settling
envelope is 0.0100 % at tt_hot against its 0.0125 % target, while the extracted stage still reads up to twice the
prediction, so that margin is what catches the fault.

## CPU time

ngspice CPU per corner in so-12 (8 cores, 650.7 s wall, 36.9 CPU-min for the whole run with the faults), in
bal-3 (one bench at a time per corner, two benches at once on 8 shared cores) and in so-13 (the whole run, with
the mc bench's full form of run mc-1 beside it on the same 8 cores):

| bench | tt | ss_hot | ff_cold | tt_hot | budget |
|---|---|---|---|---|---|
| settle, 5 periods (so-12) | 105.5 s | 89.7 s | 127.7 s | 91.5 s | 60 s |
| settle_offset, 4 periods and 6 held twins of 60 ns (so-12) | 189.7 s | 153.7 s | 208.6 s | 144.4 s | 120 s |
| settle, 5 periods (bal-3) | 98.9 s | 80.6 s | 104.6 s | 83.5 s | 60 s |
| settle_offset, 4 periods and 6 held twins of 60 ns (bal-3) | 197.8 s | 169.9 s | 274.1 s | 197.4 s | 120 s |
| settle, 5 periods (so-13) | 124.2 s | 94.4 s | 143.5 s | 93.2 s | 60 s |
| settle_offset, 4 periods and 6 held twins of 120 ns (so-13) | 217.2 s | 192.7 s | 253.9 s | 193.2 s | 120 s |
| noise, three decks (so-13) | 26.7 s | 18.1 s | 37.4 s | 22.4 s | 120 s |

The mc bench runs at tt alone, once per sample. Its short form (two held periods) took 1708 s for the 30
samples of so-13, 57 s a sample on average and 65.6 s at most. The full form took 18,110 s for the 30 samples of mc-1, 604 s a sample on average and 765 s at most. Both are over the
0.3 CPU-min (18 s) a sample of the budget, the short form by a factor of 3.2. One held period of the extracted
stage costs about as much as a 40 ns period, 18 to 27 s, because its cost is in the clock edges, so no form that
reads a held twin and its nominal twin fits 18 s.

The whole of `.ci/run` (run ci-8, 8 cores) took 1525.9 s wall and 83.3 CPU-min, of which pytest took 353 s on one
core. On 2 cores that is about 6 min of pytest and 39 min for the rest, inside the 60 minutes of CI and over the
plan's 40 CPU-min for a stage's signoff run.

One 40 ns period of the extracted stage takes 18 to 26 s, against about 10 s on the schematic: the parallel
MOS instances are merged (989 into 259), and the 1,576 wiring capacitors remain. settle and settle_offset are over
their budget, settle by a factor of 1.3 to 2.4.
