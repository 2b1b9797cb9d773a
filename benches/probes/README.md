# Probes

Three short ngspice probes on the IHP SG13G2 kit models. Two are Monte Carlo runs
that give the capacitor-ratio error of the generated CFCS array and the offset of an
`sg13_hv_nmos` input pair, with 30 fixed-seed samples each, at tt 27 C. The third,
the settle probe, places the schematic `cfcs_opamp` in a stage of ideal switches and
capacitors and gives its settling error and sampled noise at the four corners of
`specs/stage1.toml`. Its figures are the second simulation that the sizer's settling
model is held to.

| File | Content |
|---|---|
| `caparray_mismatch.sp` | Probe A deck: C2/C1 of `cfcs_caparray`, AC at 1 MHz |
| `hv_nmos_offset.sp` | Probe B deck: pair offset at ID = 100 uA, VDS = 1 V |
| `gurpa/measure/settle_probe.py` | settle probe: deck generator and parallel runner |
| `gurpa/measure/settle_probe_post.py` | settle probe: figures, table and CSV files |
| `Makefile` | targets `caparray-mismatch`, `hv-nmos-offset`, `settle-probe`, `all` |

## Running

```
export PDK_ROOT=<kit installation>          # folder that holds ihp-sg13g2
make -C benches/probes caparray-mismatch    # RUN=build/probes by default
make -C benches/probes hv-nmos-offset RUN=build/probes/try2
make -C benches/probes settle-probe         # needs build/tables (make tables)
```

`RUN` is relative to the project root. Each target makes `$(RUN)/<probe>/`, copies
the deck and the kit's `libs.tech/ngspice/.spiceinit` into it, sets `PDK=ihp-sg13g2`
and runs `ngspice -b` there. Outputs per run folder: `<probe>.log` (full ngspice
output), `results.txt` (the figures) and `cpu.txt`. `caparray-mismatch` first runs
`python3 -m gurpa build designs/stage1.toml --spice-dir build/spice` and copies
`build/spice/cfcs_caparray.spice` into the run folder. A target fails if the seed
repeat check (below) does not return 0. The settle probe is described in its own
section below.

Tool: ngspice 45, one thread (`set num_threads=1`).

## Per-sample mismatch with fixed seeds in ngspice 45

Both kit mismatch libraries put `agauss()` into subcircuit parameters, so every
instance draws once, when its subcircuit is expanded. The control loop, sample k = 1..30:

```
* k counts from 0; sample k+1 uses seed k+1
let seed = k + 1
setseed $&seed
mc_source
* probe A: ac lin 1 1e6 1e6, probe B: op
op
```

| Command or option | Behaviour seen in ngspice 45 |
|---|---|
| `setseed N` then `mc_source` | new draws per N; the same N gives the same values, also in a new process |
| `setseed N` then `reset` | same draws as with `mc_source` |
| `mc_source` or `reset` without `setseed` | new draws per sample; the first sample differs from process to process |
| `.options seed=N` | the seed is set again at each reload: all samples equal |

`mc_source` rebuilds the circuit from ngspice's stored copy of the deck. The file is
not read again (a change to the file between two `mc_source` calls is not seen).
Results collected in the loop go to the `const` plot (`let const.x[k] = ...`) and
`destroy all` drops each sample's plot.

Seed rule in both probes: sample k uses `setseed k`, k = 1..30. After the loop,
seed 1 is drawn again; the difference to sample 1 is printed and is 0. Two runs in
separate processes give identical `results.txt`.

## Probe A: C2/C1 mismatch of `cfcs_caparray`

| Item | Value |
|---|---|
| DUT | `cfcs_caparray`, 8 C1 + 8 C2 `cap_cmim` 7u x 7u per side, 28 dummies |
| Model | `cornerCAP.lib` section `cap_typ_mismatch` (`capacitors_mod_mismatch.lib`) |
| Unit sigma | `agauss(1, 0.01, 1)` scaled by 1/sqrt(49): 0.143 % per unit |
| Corner | tt, 27 C |
| Method | TOPP, TOPN at 0 V; each bottom plate 1 V AC; C = Im(I)/(2 pi f) at 1 MHz |
| Samples, seeds | 30, `setseed k` + `mc_source`, k = 1..30 |
| C1P, sample 1 | 597.154 fF (nominal 8 x (73.5 fF + 1.12 fF) = 596.96 fF) |
| CPU time | 0.13 s to 0.17 s user |

Results, delta = C2/C1 - 1, e = -0.98 V * delta (Vin = +0.02 Vref, d = 1, Vref = 1 V):

| Figure | P side | N side | Hand figure |
|---|---|---|---|
| mean(delta) | +0.0263 % | -0.0126 % | 0 |
| std(delta), n-1 | 0.0748 % | 0.0756 % | sqrt(2) * 1 % / sqrt(8 * 49) = 0.0714 % |
| 95 % interval of std (chi-square, 29 dof) | 0.0596 % to 0.1006 % | 0.0602 % to 0.1017 % | |
| max abs(e) | 1.83 mV | 1.42 mV | |
| samples with abs(e) > 0.5 mV | 13 of 30 | 15 of 30 | 14.3 of 30 expected at 0.0714 % |

The 0.5 mV limit (settle_mc, 0.025 % of 2 V) is abs(delta) < 0.051 %, which is
0.71 sigma of the array. The 30 values of each delta are in `results.txt`.

## Probe B: `sg13_hv_nmos` pair offset

| Item | Value |
|---|---|
| Device | `XM d g s b sg13_hv_nmos w=... l=... ng=... m=1` (kit xschem symbol form) |
| Pairs | A: 10u/0.45u, ng = 1; B: 40u/1u, ng = 4 (10 um per finger) |
| Model | `cornerMOShv.lib` section `mos_tt_mismatch` (`sg13g2_moshv_mismatch.lib`, `sg13g2_moshv_mod_mismatch.lib`) |
| Kit sigma per device | delvto 7 mV/sqrt(WL/um2), factuo 0.5 %/sqrt(WL/um2), dW = dL = 3 nm |
| Corner | tt, 27 C |
| Bias | ID = 100 uA per device, VDS = 1 V, VSB = 0 V; gate set by a tanh servo, abs(ID1 - ID2) < 0.84 nA |
| VGS, sample 1 | A 0.8847 V, B 0.8341 V; gm (no draw) A 0.72 mS, B 0.83 mS |
| Samples, seeds | 30, `setseed k` + `mc_source`, k = 1..30 |
| CPU time | 3.0 s to 3.9 s user |

Results, Vos = VG1 - VG2 at equal drain currents:

| Figure | Pair A 10u/0.45u | Pair B 40u/1u |
|---|---|---|
| mean(Vos) | -0.41 mV | +0.06 mV |
| sigma(Vos), n-1 | 5.46 mV | 1.69 mV |
| 95 % interval of sigma(Vos) | 4.34 mV to 7.33 mV | 1.35 mV to 2.28 mV |
| A_VT = sigma(Vos) * sqrt(WL) | 11.6 mV um | 10.7 mV um |
| A_VT from the delvto draws alone | 9.2 mV um | 9.8 mV um |
| samples with abs(Vos)/0.45 > 0.5 mV | 27 of 30 | 27 of 30 |

The kit's delvto term alone gives A_VT = sqrt(2) * 7 mV um = 9.90 mV um for a pair.
factuo and the 3 nm dL add to it; at L = 0.45 um the total is 1.26 times the delvto
part, at L = 1 um 1.09 times.

Area for the output limit, beta = 0.45, 3 sigma of Vos/beta < 0.5 mV:

| Figure | Value |
|---|---|
| sigma(Vos) needed | 0.225 mV / 3 = 75 uV |
| W*L per device at A_VT = 11.6 mV um (pair A) | 23 800 um2 |
| W*L per device at A_VT = 10.7 mV um (pair B) | 20 400 um2 |
| W*L per device at 9.90 mV um (delvto only) | 17 400 um2 |
| Gate capacitance Cox*W*L at 20 400 um2 (tox = 7.43 nm, 4.65 fF/um2) | 95 pF |

The model covers L up to 10 um and W up to 10 um per finger: 20 400 um2 at
L = 10 um takes W = 2040 um, 204 fingers.

## Settle probe

The opamp is the netlist that `gurpa build` writes from `designs/stage1.toml`
(`build/spice/cfcs_opamp.spice`, with SENSEP and SENSEN joined to VOUTP and VOUTN).
The generator refuses a netlist whose cards differ from what the design gives. Every
other part is ideal. A capacitor is a plain C, and a switch is a B-source conductance
that follows its clock linearly from 1e-12 S to 1/R_on over a 100 ps edge, so it
injects no charge. The element values of each corner come from
`gurpa.sizing.network.drawn_network` for the design and the specification, so the
probe is rerun unchanged after a resize.

| Element, per side | Nodes | Value |
|---|---|---|
| C1, C2 | summing node to the bottom plates | `c1`, `c2` |
| Cp | summing node to ground | `cp` |
| PHI1E switch | summing node to VCMI | the stage's own s_top bound, TOP_TAU_S / Cs (`r_top_bound`, next_scale 1) |
| PHI1 switches | bottom plates to VSP or VSN | 1 mohm |
| PHI2 feedback switch | C1 bottom plate to the output of its side | `r_fb` |
| PHI2 reference switch | C2 bottom plate to VREFP or VREFN | `r_ref` |
| next stage, bottom-plate switch | output to its capacitor | `r_bot` |
| next stage, capacitor | bottom to top node | `c_next`, `cp_next` from the top node to ground |
| next stage, PHI1E switch | top node to VCMI | `r_top` (case bound) or 1 mohm (case short) |
| predecessor hold | next stage's bottom plate to its source, top node to VCMI | 1 mohm |

The summing node of side P (TOPP) drives VINN. The levels are VCMI 1.4 V, VCMO
1.5 V, VREFP 2.0 V, VREFN 1.0 V and VSP, VSN = 1.5 V +/- vin/2. IBIAS is 10 uA
from VDD. Each corner loads `cornerMOShv.lib mos_<process>`, `cornerRES.lib
res_<res>` (the rppd Rz and the rhigh sense resistors) and `cornerCAP.lib cap_<cap>`
(the Miller and sense cap_cmim), as signoff writes its header, and sets `.temp` and
VDD.

### Clock

The period is 40 ns (25 MHz). Every edge takes 100 ps and starts at the instant
given.

| Signal | Closed | Note |
|---|---|---|
| PHI1E | 0 to 18.0 ns | its fall samples the input |
| PHI1 | 0 to 18.5 ns | bottom plates on the input; the opamp's PHI1 port at VDD resets X and the outputs |
| PHI2 | 20.0 to 38.5 ns | C1 to the output, C2 to the reference that d selects |
| next stage PHI1E | 20.0 to 38.0 ns | the next stage samples at 38.0 ns, the read instant |
| next stage PHI1 | 20.0 to 38.5 ns | |
| next stage PHI2 | 0 to 18.5 ns | the predecessor hold |

The instants follow from `clock` and `settle_window` of the specification, with PHI1
0.5 ns after PHI1E. Every run starts from the DC operating point with PHI1 and PHI1E
closed, which is the settled end of a PHI1; no initial conditions and no `uic` are
used. The post script reads the PHI2 and next-stage PHI1E sources of each deck and
fails when the read instant is not the next stage's sampling edge.

### Runs

| Conversion | vin | d | Residue r = 2 vin - (2d - 1) Vref |
|---|---|---|---|
| `p098_d1` | +0.98 Vref | 1 | +0.96 V |
| `p002_d1` | +0.02 Vref | 1 | -0.96 V |
| `p005_d0` | +0.05 Vref | 0 | +1.10 V (comparator error) |

With d = 1, C2P goes to VREFP and C2N to VREFN. Note that +0.02 Vref with d = 0
would give +1.04 V, not -0.96 V.

Before the conversion the next stage's capacitor holds its predecessor. In case
`zero` both bottom plates sit at VCMO, in case `opposite` at VCMO -/+ r/2, so the
load starts at -r. Each conversion runs with both predecessors and both r_top cases,
48 runs over the four corners. Each has a held twin with PHI2 and the next stage's
PHI1 and PHI1E closed from 20 ns to 220 ns, which gives v_held.

Numerics: reltol 1e-6, vntol 10 nV, maximum step 20 ps (100 ps in the twin). A tt
run at 10 ps and reltol 1e-7 read the output at 38.0 ns within 5 nV and the sampled
value within 11 nV of the 20 ps run, and the twin followed the main run to 0.02 uV at
38.0 ns. The twin's output moves by at most 0.05 uV over its last 100 ns. The post
script fails when it moves by more than 1 uV over its last 50 ns.

### Figures

v_out is v(VOUTP) - v(VOUTN). v_s is the voltage across the next stage's capacitor,
v(bottom) - v(top), of side P less that of side N. PHI2 rises at 20.0 ns.

| Figure | Unit | Definition |
|---|---|---|
| `err18_uv` | uV | v_out(38.0 ns) - r |
| `sampled_err18_uv` | uV | v_s(38.0 ns) - r |
| `held_uv` | uV | v_held - r, v_held = v_out of the twin at 220 ns |
| `dyn_uv` | uV | v_out(38.0 ns) - v_held |
| `env_uv` | uV | largest abs(v_out - r) from 36.0 ns to 38.5 ns |
| `t_slew_ns` | ns | from PHI2 rising to the last instant with abs(v_out - v_held) >= 0.3 V |
| `tau_ns` | ns | -1 / slope of a least-squares line of ln abs(v_out - v_held), 34.0 ns to 38.0 ns |

The tau window is the last 4 ns before the read, the part of the tail that sets
err18. It starts well after slewing (t_slew is at most 4.2 ns), and points below
2 uV are left out. When v_out - v_held changes sign inside the window, the tail is a
sum of modes of opposite sign or rings, and its logarithm has no straight part. tau
is then left empty (`ring` in the table). This happens in 8 of the 48 runs, 5 of
them with r_top at its bound, where the next stage's RC adds a mode of its own to the
tail.

The worst run of a corner and r_top case is the one with the largest abs(err18) of
v_out or v_s. The limit is 500 uV (0.025 % of 2 V).

### Noise

At tt and tt_hot, for each r_top case, referred to the converter input:

| Part | Analysis |
|---|---|
| amplified | `.noise` of PHI2 with d = 1: switches as resistors, r_fb and r_ref noisy, r_bot and r_top `noisy=0`; output v_s, divided by the stage gain Cs / C1 = 2 |
| amplified, load noisy | the same with r_bot and r_top noisy |
| sampled | `.noise` of PHI1: opamp in reset, bottom plates on VSP and VSN, each summing node through the stage's own s_top bound to VCMI; output v(TOPP, TOPN), multiplied by C_top / Cs |
| input | sqrt(sampled^2 + amplified^2) |

Both are integrated from 1 kHz to 100 GHz at 50 points per decade. In PHI2 the
summing nodes reach VCMI through 1 Gohm and each output its summing node through
1 Tohm, both noiseless, to set the operating point. C_top, the summing node's
capacitance, comes from an AC run at 1 MHz in the PHI1 deck, with +/-0.5 V in series
with the two PHI1E resistors: C_top = Im(I / v(TOP)) / (2 pi f). It holds C1, C2, Cp
and the opamp's input in reset. ngspice 45 takes `noisy=0` on a resistor (a 1 kohm
into 1 kohm test gives the noise of one resistor alone).

### Results, design of commit 8711384

The table of all 48 runs is `tests/cases/settle_probe_8711384.csv`, the noise is
`tests/cases/settle_probe_noise_8711384.csv`. Worst run per corner and r_top case (uV
and ns):

| Corner | r_top | Run | err18 | sampled | dyn | held | t_slew | tau |
|---|---|---|---|---|---|---|---|---|
| tt | short | `p005_d0`, zero | -315.8 | -348.3 | -254.2 | -61.6 | 3.35 | 2.17 |
| tt | bound | `p005_d0`, opposite | +139.9 | +253.3 | +201.4 | -61.6 | 3.64 | 2.94 |
| ss_hot | short | `p005_d0`, zero | -1389.9 | -1604.4 | -1319.0 | -70.9 | 3.87 | 2.78 |
| ss_hot | bound | `p098_d1`, zero | -556.2 | -1510.2 | -494.8 | -61.5 | 3.25 | 2.05 |
| ff_cold | short | `p005_d0`, zero | -92.6 | -96.1 | -22.5 | -70.1 | 3.03 | 1.52 |
| ff_cold | bound | `p005_d0`, opposite | -0.6 | +83.5 | +69.5 | -70.1 | 3.29 | 1.97 |
| tt_hot | short | `p005_d0`, zero | -133.1 | -142.7 | -50.0 | -83.1 | 3.42 | 1.71 |
| tt_hot | bound | `p005_d0`, opposite | +204.9 | +566.6 | +287.9 | -83.1 | 3.60 | 2.09 |

ss_hot misses the 500 uV limit in both cases, and tt_hot with r_top at its bound
misses it on the sampled value. With r_top at its bound the output error is smaller
but the sampled value lags it through (r_bot + r_top) c_next. At ss_hot that is
1.4 ns against a tail of 2.1 ns, and the sampled error is about three times the
output's.

| Corner | r_top | C_top (fF) | sampled | amplified | input | amplified, load noisy | input, load noisy |
|---|---|---|---|---|---|---|---|
| tt | short | 2221.5 | 67.2 | 97.6 | 118.5 | 102.9 | 122.9 |
| tt | bound | 2221.5 | 67.2 | 65.7 | 94.0 | 77.9 | 102.8 |
| tt_hot | short | 2006.3 | 81.8 | 115.5 | 141.6 | 121.9 | 146.8 |
| tt_hot | bound | 2006.3 | 81.8 | 81.7 | 115.6 | 96.0 | 126.1 |

Noise in uVrms. The limit is 150 uVrms. r_top at its bound lowers the amplified part,
because the next stage's RC, with its corner near the loop's crossover, low-passes
the output noise.

With 8 jobs on 8 cores the 106 runs took 42 s to 52 s wall and 276 s to 338 s ngspice
CPU in three runs of the probe. A transient or its twin takes 2.0 s to 4.1 s CPU, a
noise run 0.3 s to 1.2 s.
