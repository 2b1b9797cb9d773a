# Mismatch probes

Two short ngspice Monte Carlo runs on the IHP SG13G2 kit models. They give the
capacitor-ratio error of the generated CFCS array and the offset of an
`sg13_hv_nmos` input pair, with 30 fixed-seed samples each, at tt 27 C.

| File | Content |
|---|---|
| `caparray_mismatch.sp` | Probe A deck: C2/C1 of `cfcs_caparray`, AC at 1 MHz |
| `hv_nmos_offset.sp` | Probe B deck: pair offset at ID = 100 uA, VDS = 1 V |
| `Makefile` | targets `caparray-mismatch`, `hv-nmos-offset`, `all` |

## Running

```
export PDK_ROOT=<kit installation>          # folder that holds ihp-sg13g2
make -C benches/probes caparray-mismatch    # RUN=build/probes by default
make -C benches/probes hv-nmos-offset RUN=build/probes/try2
```

`RUN` is relative to the project root. Each target makes `$(RUN)/<probe>/`, copies
the deck and the kit's `libs.tech/ngspice/.spiceinit` into it, sets `PDK=ihp-sg13g2`
and runs `ngspice -b` there. Outputs per run folder: `<probe>.log` (full ngspice
output), `results.txt` (the figures) and `cpu.txt`. `caparray-mismatch` first runs
`python3 -m gurpa build designs/stage1.toml --spice-dir build/spice` and copies
`build/spice/cfcs_caparray.spice` into the run folder. A target fails if the seed
repeat check (below) does not return 0.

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
