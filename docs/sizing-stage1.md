# Sizing of cfcs_stage1: hand calculation at tt beside the sizer

The first stage as `gurpa size specs/stage1.toml` sized it (run size-1, commit cd0c33b, `designs/stage1.toml`),
recomputed at tt (mos_tt, cap_typ, 3.3 V, 27 C) from the formulas of the architecture, section 6, and the thesis,
section 3.3.3, eq. 3.4. Each sizer figure names the command that printed it: `gurpa size` (size-1) or
`python3 -m gurpa predict designs/stage1.toml` (predict-1, the same commit; `build/predict/stage1.csv`). The
hand column is arithmetic on the design file and on table values read with `gurpa.tables.load_table(...).at`
(snippet at the end), not on `gurpa.sizing`.

## Specification and targets

| row | limit | sizer's target | why |
|---|---|---|---|
| noise (sampled, input-referred) | 150 uVrms | 136.6 uVrms | less the noise bench's 95 % half-width, 1.96/sqrt(2 x 200) = 9.8 % |
| settle at 18 ns | 0.025 % | 0.0125 % | half the row; the rest for the switches (not sized yet) and the prediction |
| opamp DC gain | 75 dB | 81 dB | 6 dB margin at every corner |
| phase margin | 55 deg | 60 deg | at every corner |
| supply at tt | 3 mA | 3 mA | 20 % of the signal current held for bias and the two CMFB circuits |

## Capacitors

kT/C binds. Matching would allow far less capacitance.

| quantity | formula | hand, tt | sizer |
|---|---|---|---|
| unit capacitance Cu | 1.5 fF/um2 x 8 x 8 um2 + 40 aF/um x 32 um | 97.28 fF | 97.28 fF (size-1) |
| C1 = C2 | 10 Cu | 972.8 fF | 972.8 fF (size-1) |
| Cs = C1 + C2 | | 1945.6 fF | 1945.6 fF (size-1) |
| top-plate wiring Cp | 2.128 fF per unit (pex-2) x 20 x 9.8/8.8 | 47.40 fF | 47.4 fF (size-1) |
| input Cgg of m_in | Cgg/gm 31.36 ps x gm1 2.1367 mS | 67.0 fF | (in beta) |
| beta | C1 / (Cs + Cp + Cgg) = 972.8 / 2060.0 | 0.4722 | 0.472232 (predict-1) |
| kT/C at the input | 2 kT (Cs + Cp + Cgg) / Cs^2, kT = 4.1440e-21 J | 4.510e-9 V2, 67.16 uVrms | 67.1593 uVrms (predict-1) |
| sigma(Delta) of the array | sqrt(2) x 1 % / sqrt(640 um2) | 0.0559 % | 0.0559 % (size-1) |
| largest sigma(Delta) for CFCS, s[n] = (-1)^n | thesis Table 2.1 (80.8 dB at 0.1 %, OSR 4), 20 dB per decade, SDR 70.51 dB, at 3 sigma | 0.109 %: 169 um2, about 253 fF per capacitor | 0.109 %, 169 um2 (size-1) |
| 0.1 % habit | sigma(Delta) 0.033 %: (sqrt(2)/0.0333)^2 um2 | 1800 um2, 2.70 pF per capacitor, 2.8x the sized area | 1800 um2; 24 units of 8.67 um, 17484 um2 of array (size-1) |

At tt_hot (125 C, cap_bcs) kT/C is 81.65 uVrms (predict-1): the noisiest corner, where the Miller capacitor is
set. The array is 10 + 10 units of 8 um per side in 10 rows x 4 columns with a dummy ring: 8343.7 um2 drawn
(run so-4), 8344 um2 from the area model. The sizer keeps rows even so that each column alternates C1 and C2
(docs/review.md F5).

## Opamp

Devices at tt, their drawn current density looked up at the role's bias (VDS, VSB):

| device | W um | L um | I uA | gm/ID 1/V | gm/gds | Cgg/gm ps | gamma |
|---|---|---|---|---|---|---|---|
| m_in | 34.32 | 0.45 | 266.99 | 8.0027 | 25.591 | 31.36 | 0.7946 |
| m_ncas | 88.47 | 0.45 | 266.99 | 12.000 | 35.349 | 49.81 | 0.7234 |
| m_pcas | 172.44 | 0.40 | 266.99 | 10.000 | 57.806 | 127.07 | 0.8904 |
| m_load | 90.90 | 0.50 | 266.99 | 6.0032 | 33.178 | 106.70 | 1.0035 |
| m_tail | 203.56 | 1.00 | 533.98 | 8.0005 | 44.718 | 171.08 | 0.8264 |
| m_cs | 126.75 | 0.40 | 528.65 | 6.0014 | 132.48 | 59.87 | 0.9137 |
| m_sink | 39.16 | 0.50 | 528.65 | 6.0019 | 49.831 | 25.86 | 0.8067 |

| quantity | formula | hand, tt | sizer |
|---|---|---|---|
| gm1 | 8.0027 x 266.99 uA | 2.1367 mS | 2.136 mS (size-1) |
| Cc (drawn, cmim 32.47 um square) | 1.5 fF/um2 x 32.47^2 + 40 aF/um x 129.88 um | 1586.6 fF | 1586.6 fF (size-1); bound 1586.2 fF at tt_hot |
| f_u | gm1 / (2 pi Cc) | 214.3 MHz | 214 MHz (size-1) |
| loop crossover, dominant pole alone | beta gm1 / (2 pi Cc) | 101.2 MHz | 99.16 MHz with the other poles (predict-1) |
| gm2 | 6.0014 x 528.65 uA | 3.1727 mS | 3.172 mS (size-1) |
| C_X | Cgg(m_cs) 190.0 + Cd(m_ncas) 58.4 + Cd(m_pcas) 75.9 fF | 324.2 fF | |
| C_L | Cs/2 972.8 + Cd(m_cs, m_sink) 81.6 + C1 (1 - beta) 513.4 fF | 1567.8 fF | |
| second pole p2 | gm2 Cc / (C_X Cc + C_X C_L + Cc C_L) | 1.434e9 rad/s, 228 MHz | |
| Rz | 3 / gm2 at ss_hot | 741.2 ohm, gm2 Rz = 2.352 at tt | 741.2 ohm (size-1) |
| A1 | gm/ID_in / (gm/ID_in / (G_in G_ncas) + gm/ID_load / (G_pcas G_load)) | 668.2, 56.50 dB | |
| A2 | gm/ID_cs / (gm/ID_cs / G_cs + gm/ID_sink / G_sink) | 36.21, 31.18 dB | |
| DC gain | A1 A2 | 87.67 dB | 87.6743 dB (predict-1) |
| first-stage noise, input | 2 kT (0.7946 + 1.0035 x 0.7502) / (beta Cc) / 2^2 | 4.279e-9 V2, 65.4 uVrms | |
| second stage and Rz, input | 2 kT (0.9137 + 0.8067 + 2.352) / C_L x p2/(omega_c + p2) / 2^2, the band factor 0.697 | 3.751e-9 V2, 61.2 uVrms | |
| opamp noise | sum of the two | 89.6 uVrms | 89.613 uVrms (predict-1) |
| total noise | with kT/C | 112.0 uVrms | 111.986 uVrms (predict-1) |
| slew rate | 2 min(i1/Cc, i2/(C_L + Cc)) = 2 min(168.3, 167.6) V/us | 335.2 V/us | |
| slewing time | (2 V - SR/omega_c0) / SR, SR/omega_c0 = 0.527 V | 4.394 ns | 4.3945 ns (predict-1) |
| linear settling | zeta 0.924, omega_n 1.175e9 rad/s; envelope over 13.61 ns | 0.53 uV | |
| static error | 1.1 V / (1 + A beta) | 96.0 uV | |
| settle error | (0.53 + 96.0) uV / 2 V | 0.00483 % | 0.00484 % (predict-1) |
| supply | (2 x 266.99 + 2 x 528.65) uA x 1.2 | 1.909 mA | 1.90954 mA (predict-1) |

At tt the settling error is the finite gain's: 96 uV of 97 uV. At ss_hot (the binding corner for settling)
predict-1 gives 84.13 dB, 144 uV static and 64 uV dynamic: 0.0104 % against the 0.0125 % target, 17 % margin.
The Miller capacitor is set by noise at tt_hot (design review R7): 136.57 uVrms predicted against the 136.6
uVrms target, kT/C 81.65 uVrms and the opamp 109.47 uVrms (predict-1).

## Per corner (predict-1)

| corner | DC gain dB | settle % | noise uVrms | PM deg | f_c MHz | slewing ns |
|---|---|---|---|---|---|---|
| tt | 87.67 | 0.00484 | 111.99 | 73.8 | 99.2 | 4.39 |
| ss_hot | 84.13 | 0.01039 | 123.78 | 73.4 | 70.7 | 4.38 |
| ff_cold | 89.34 | 0.00399 | 103.84 | 72.6 | 130.1 | 4.17 |
| tt_hot | 84.60 | 0.00799 | 136.57 | 69.9 | 87.1 | 3.65 |

Supply 1.910 mA at tt with the 20 % bias share. Drawn-area estimate (size-1): array 8344 um2, Miller capacitors
2356 um2, devices 2484 um2, total 13183 um2 against the 40000 um2 row.

## settle_mc (size-1)

Predicted 0.70 % for the sized stage against the 0.025 % row: the offset binds. 2.5 sigma(Vos)/beta = 13.9 mV
at the output (sigma(Vos) 2.63 mV of m_in and m_load from the kit's Pelgrom parameters, delvto 7 mV um and 4.5 mV
um, factuo 0.5 % um and 0.4 % um); the capacitor term 2.5 x 0.98 V x sigma(Delta)/sqrt(2) is 0.97 mV. From
capacitors alone the row would need sigma(Delta) 0.0233 %: 3692 um2 per capacitor, about 5.5 pF, 31109 um2 of
array; with that load no current up to 12 mA per branch on the sizer's grid meets the 60 deg phase-margin
target (best 8.3 deg). The three attempts of the plan (docs/settle-mc-attempts.md) are not run yet.

## Limits of the model

- Drain capacitance: 0.66 fF/um (nmos) and 0.44 fF/um (pmos) of width, from probe-C at tt (docs/review.md); the
  tables hold none.
- The slewing step is 2 V differential on the whole load (the next stage's capacitors return holding the last
  residue, design review S5); the linear part is the envelope of a two-pole loop whose second pole gathers the
  non-dominant time constants less the zero's.
- Switch noise and switch resistance are left out (the switches are not sized); the settling target keeps half
  the row for them.
- The bias mirrors and the two CMFB circuits are a 20 % current share; their poles and noise are not modelled.

The predictions are compared with ngspice once the ac, settle and noise benches exist (rows predict_gain,
predict_settle, predict_noise, pending).

## Table look-ups used above

```python
from gurpa.tables import load_table
t = load_table("build/tables", "sg13_hv_nmos", "mos_tt", 27.0)
vgs = t.vgs_for("id_w", 266.99e-6 / 34.32e-6, l_um=0.45, vds=0.5, vsb=0.5)       # m_in
print({k: t.at(k, l_um=0.45, vgs=vgs, vds=0.5, vsb=0.5) for k in ("gm_id", "gm_gds", "cgg_gm", "gamma")})
```

and the same for each device at its (VDS, VSB): m_tail (0.4, 0), m_in (0.5, 0.5), m_ncas (1.0, 1.0), m_pcas
(0.4, 0.4), m_load (0.4, 0), m_cs (1.5, 0), m_sink (1.5, 0) V.
