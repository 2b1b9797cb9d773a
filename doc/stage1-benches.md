# Benches of the whole first stage

The benches settle and supply drive cfcs_stage1 from its ports, with the next stage's sampling network as its
load. settle is a command bench (`python3 -m gurpa.measure.settle`) because its offset runs need a copy of the
netlist with a source in series with the input pair's gates. supply is a plain deck (`benches/supply.sp`).

## Levels and clocks

Both benches hold the levels of `specs/stage1.toml`: VCMI 1.4 V, VCMO 1.5 V, VREFP 2.0 V, VREFN 1.0 V, VSP and VSN
at 1.5 V +/- vin/2, and 10 uA from VDD into IBIAS. D, S and the clocks swing between 0 V and the corner's VDD.
Every edge lasts 100 ps, and the instants are those of `clock_of` in gurpa/measure/settle_probe.py.

| signal | high in each 40 ns period | note |
|---|---|---|
| PHI1E | 0 to 18.0 ns | top plates to VCMI; its fall is the sampling instant |
| PHI1 | 0 to 18.5 ns | bottom plates to VSP and VSN, opamp reset |
| PHI2 | 20.0 to 38.5 ns | amplifying phase |
| next stage's PHI1E | 20.0 to 38.0 ns | its top plates to VCMI; the settle bench reads here |
| next stage's PHI1 | 20.0 to 38.5 ns | its bottom plates to VOUTP and VOUTN |
| next stage's PHI2 | 0 to 18.5 ns | its plates held at the predecessor |

VSP, VSN and the predecessor sources change 0.75 ns before a period starts, while no plate switch is on. D and S
change 2 ns into the period, while PHI1 is high.

## The next stage's load

Each output drives C_next = 0.5 (C1 + C2) of this stage behind the next stage's bottom-plate switch, with the
top-plate parasitic of the settle probe on the far plate and the next stage's PHI1E gate from there to VCMI. The
switches are conductances that follow their clock (0 to 1) over the edge. The values come from
`gurpa.sizing.network.drawn_network` at the corner: r_bot is this stage's PHI2 feedback switch scaled by
next_scale, and r_top is the PHI1E gate at its sizing bound. During the next stage's PHI2 its bottom plates are
held through 1 mohm at VCMO +/- p/2 and its top plates at VCMI, where p is the predecessor (0 V, or the opposite of
the coming residue), so the load keeps that charge until it reconnects.

## settle

### Conversions

| name | vin / Vref | d | ideal residue, V |
|---|---|---|---|
| p098 | +0.98 | 1 | +0.96 |
| n098 | -0.98 | 0 | -0.96 |
| p002 | +0.02 | 1 | -0.96 |
| n002 | -0.02 | 0 | +0.96 |
| p005 | +0.05 | 0 | +1.10 (comparator error) |

Each conversion runs with s = 0 and s = 1 and with both predecessors, 20 cases named like `p098_s1_zero`. They are
simulated as one continuous transient, the full-scale cases alternating in sign and the comparator-error cases
last. The ideal residue is 2 vin - (2d - 1) Vref with C1 = C2.

A held twin repeats a conversion with PHI2 and the next stage's phases stretched, so that the output is read 60 ns
after PHI2 rises. One twin per conversion and s serves both predecessors.

The offset runs repeat the conversions with a source of +3 and -3 sigma(Vos) in series with the gate of every MOS
whose gate is on TOPP (the input device driven from side P). sigma(Vos) is the column sigma_vos_mv of
build/predict/stage1.csv. The copy of the netlist is made by `gurpa.measure.stage_netlist.add_gate_offset`, which
follows TOPP down through subcircuit instances, gives each subcircuit on the path a renamed copy and places the
source in the subcircuit that holds the gates. In a flat extracted netlist the wiring pieces TOPP__* count as TOPP.
A netlist in which no such gate is found fails the bench. The offset runs start from the opposite residue only
(see Measurements), and the bench fails if the nominal run is worse from a predecessor that they leave out by
more than 2 uV.

Every netlist that the bench simulates first has its parallel MOS instances merged (`merge_parallel`): instances
of one subcircuit with the same nets, model and parameters, drain and source read either way, become one instance
whose m is their sum. This changes nothing in the circuit, and on the extracted cfcs_opamp it turns 404 instances
into 87. The ac bench's transfer function, output common mode and VDD current read the same to all printed digits
on both netlists, at 1.13 s instead of 5.96 s of CPU, and a 12 ns transient of the same deck agrees within 30 nV.

### Figures

| figure | meaning |
|---|---|
| error_pct | 100 \|v_out - v_ideal\| / (G_before x 2 V) at the next stage's PHI1E fall, the worst of the 20 cases; v_out = VOUTP - VOUTN |
| pred_log2_ratio | \|log2(settle_error_pct / error_pct)\|, the prediction from build/predict/stage1.csv |
| offset_dyn_pct | 100 (\|v_read - v_held\| + \|v_held,nom - v_ideal\|) / (G_before x 2 V), the worst over both offsets and their cases; v_held is the held twin of the same offset, v_held,nom the nominal one |
| held_error_pct | the largest \|v_held - v_ideal\| of the nominal twins, in the same unit |
| held_drift_uv | the largest change of a held output over the last 10 ns of its hold |
| cpu_nominal_s, cpu_offset_s | ngspice CPU time of the nominal runs and their twins, and of the offset runs and theirs |

The worst cases are named on stderr. Every case is written to settle_cases.csv in the run folder (run, period,
conversion, vin, d, s, predecessor, offset, v_read, v_held, v_ideal, error_pct, dyn_pct).

Before it reads an output, the bench finds in the waveform file of each run the edges of PHI2 and of the next
stage's PHI1E (the last sample at the low or high level before the mid crossing, which the PWL corners place
exactly). The read instant of period k is k T + 38.0 ns from the clock of `clock_of`, and it must equal both the
next stage's PHI1E fall and PHI2's rise plus 18.0 ns within 1 ps (in the held twins, PHI2's rise plus 60 ns). A run stops the bench when ngspice exits non-zero
or prints an error, when a file is missing or holds a word where a number belongs, when the edges are not one per
period, when a held output still moves by more than 2 uV over its last 10 ns, or when sigma_vos_mv is missing.

### Measurements

The numerics were checked on the first three periods of the nominal run of the schematic cfcs_stage1. With
reltol 1e-5 and a 200 ps maximum step the reads lie within 0.52 uV (tt) and 1.78 uV (ss_hot) of the same run at a
5 ps step, which takes eight times the time points, and within 0.26 uV of reltol 3e-6 at 20 ps (tt). reltol 1e-6
stopped on a time step too small where PHI1 reconnects the bottom plates, on a stand-in of the stage with the
schematic opamp and kit-device switches.

On the schematic stage at tt, the conversion p098_s0_zero read the same within 0.35 uV after n098 and after p005
and as the first period from the operating point, so the continuous transient needs no warm-up period. Its held
twin, and that of p005_s1, moved by 0.1 uV between the two predecessors. Over the last 10 ns of the hold the
output moves by 0.15 uV (tt) and 0.07 uV (ss_hot), and on the stand-in a 120 ns hold moved the held value by 0.24
to 0.4 uV against 60 ns.

On the schematic cfcs_stage1 at tt, with both predecessors in every run, the opposite residue gave the larger
dynamic error in every conversion, with and without offset (0.01233 against 0.01200 % for p098 with +3 sigma), so
the offset runs keep that predecessor alone. The nominal run at ss_hot agrees (0.01063 against 0.00922 %). The
bit s cannot be dropped in the same way: at ss_hot the offset runs read 0.01165 % with s = 0 and 0.01068 % with
s = 1.

Figures of the schematic cfcs_stage1 (`signoff sim signoff/cfcs_stage1.toml settle --schematic`, sigma(Vos)
2.293 mV, so +/-6.879 mV):

| corner | error_pct | worst case | held_error_pct | offset_dyn_pct | worst offset case | pred_log2_ratio |
|---|---|---|---|---|---|---|
| tt | 0.01231 | n098_s0_opposite | 0.01158 | 0.01234 | p098_s1_opposite, +6.879 mV | 1.255 |
| ss_hot | 0.01063 | p005_s1_opposite | 0.00673 | 0.01165 | n002_s0_opposite, +6.879 mV | 0.303 |
| row | <= 0.025 | | | <= 0.025 | | <= 1 |

At tt the prediction (0.00516 %) reads 2.4 times under the bench, outside predict_settle.

The held error is larger than the finite gain gives. At tt p098_s0_zero (vin +0.98 Vref) reads 239.5 uV under
its ideal residue and n002_s0_zero (vin -0.02 Vref, the same residue) 84.9 uV, so about 155 uV per volt of
input comes from the sampling and not from the opamp. Plate switches ten times wider change it by 25 uV only.

### Budget

ngspice CPU time per corner on the schematic, two benches side by side on a shared machine:

| corner | nominal runs and twins | offset runs and twins |
|---|---|---|
| tt | 230.7 s | 394.2 s |
| ss_hot | 221.7 s | 366.0 s |
| budget | 60 s | 120 s |

A 40 ns period of the 159-transistor stage takes about 1000 time points and 7.5 s. 56 % of the points fall in
the first nanosecond of PHI1 (the bottom plates reconnect and the opamp's reset meets outputs that ran open loop)
and in the two gaps, where the opamp runs open loop. Both parts stay over their budget by a factor of 3 to 4 after
the twins were cut to one per conversion and s and the offset runs to one predecessor.

## supply

The deck runs three conversions (vin +0.98, -0.98, +0.98 Vref with d = 1, 0, 1 and s = 0, 1, 0) with the next
stage's network at tt values and prints idd_ma, the average current from the VDD source over 40 to 120 ns, the
10 uA into IBIAS included. On the schematic at tt it reads 2.0695 mA against the 3 mA row, in 6.3 s of CPU.
