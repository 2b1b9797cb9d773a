# Sizing of cfcs_stage1: hand calculation at tt beside the sizer

The first stage as `gurpa size specs/stage1.toml` sized it (run size-2, docs/review.md; `designs/stage1.toml`),
recomputed at tt (mos_tt, cap_typ, 3.3 V, 27 C) from the formulas of the architecture, section 6, and the thesis,
section 3.3.3, eq. 3.4. Each sizer figure names the command that printed it: `gurpa size` (size-2) or
`python3 -m gurpa predict designs/stage1.toml` (predict-2, the same commit; `build/predict/stage1.csv`). The
hand column is arithmetic on the design file and on table values read with `gurpa.tables.load_table(...).at`
(snippet at the end), not on `gurpa.sizing`. tests/test_predict_hand.py repeats this arithmetic in a test and holds
predict's tt row to it within 0.5 %.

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
| unit capacitance Cu | 1.5 fF/um2 x 6.5 x 6.5 um2 + 40 aF/um x 26 um | 64.415 fF | 64.41 fF (size-2) |
| C1 = C2 | 16 Cu | 1030.6 fF | 1030.6 fF (size-2) |
| Cs = C1 + C2 | | 2061.3 fF | 2061.3 fF (size-2) |
| top-plate wiring Cp | 2.128 fF per unit (pex-2) x 32 x 8.3/8.8 | 64.23 fF | 64.2 fF (size-2) |
| input Cgg of m_in | Cgg/gm 53.14 ps x gm1 1.8550 mS | 98.57 fF | (in beta) |
| beta | C1 / (Cs + Cp + Cgg) = 1030.6 / 2224.1 | 0.4634 | 0.463401 (predict-2) |
| kT/C at the input | 2 kT (Cs + Cp + Cgg) / Cs^2, kT = 4.1440e-21 J | 4.338e-9 V2, 65.87 uVrms | 65.8664 uVrms (predict-2) |
| sigma(Delta) of the array | sqrt(2) x 1 % / sqrt(676 um2) | 0.0544 % | 0.0544 % (size-2) |
| largest sigma(Delta) for CFCS, s[n] = (-1)^n | thesis Table 2.1 (80.8 dB at 0.1 %, OSR 4), 20 dB per decade, SDR 70.51 dB, at 3 sigma | 0.109 %: 169 um2, about 253 fF per capacitor | 0.109 %, 169 um2 (size-2) |
| 0.1 % habit | sigma(Delta) 0.033 %: (sqrt(2)/0.0333)^2 um2 | 1800 um2, 2.70 pF per capacitor, 2.7x the sized area | 1800 um2; 24 units of 8.67 um, 17484 um2 of array (size-2) |

At tt_hot (125 C, cap_bcs) kT/C is 80.09 uVrms (predict-2): the noisiest corner, where the Miller capacitor is
set. The array is 16 + 16 units of 6.5 um per side in 8 rows x 8 columns with a dummy ring: 8411.8 um2 drawn
(run so-5), 8412 um2 from the area model. The sizer keeps rows even so that each column alternates C1 and C2
(docs/review.md F5).

## Opamp

Devices at tt, their drawn current density looked up at the role's bias (VDS, VSB):

| device | W um | L um | I uA | gm/ID 1/V | gm/gds | Cgg/gm ps | gamma |
|---|---|---|---|---|---|---|---|
| m_in | 53.88 | 0.45 | 154.58 | 12.0003 | 32.589 | 53.14 | 0.7469 |
| m_ncas | 51.24 | 0.45 | 154.58 | 12.0017 | 35.349 | 49.81 | 0.7234 |
| m_pcas | 99.90 | 0.40 | 154.58 | 10.0036 | 57.826 | 127.13 | 0.8903 |
| m_load | 52.62 | 0.50 | 154.58 | 6.0027 | 33.171 | 106.69 | 1.0035 |
| m_tail | 117.96 | 1.00 | 309.16 | 8.0035 | 44.741 | 171.16 | 0.8264 |
| m_cs | 145.65 | 0.40 | 306.07 | 8.0001 | 142.721 | 86.85 | 0.8983 |
| m_sink | 22.68 | 0.50 | 306.07 | 6.0028 | 49.832 | 25.87 | 0.8067 |

| quantity | formula | hand, tt | sizer |
|---|---|---|---|
| gm1 | 12.0003 x 154.58 uA | 1.8550 mS | 1.855 mS (size-2) |
| Cc (drawn, cmim 28.44 um square) | 1.5 fF/um2 x 28.44^2 + 40 aF/um x 113.76 um | 1217.8 fF | 1217.8 fF (size-2); bound 1217.4 fF at tt_hot |
| f_u | gm1 / (2 pi Cc) | 242.4 MHz | 242 MHz (size-2) |
| loop crossover, dominant pole alone | beta gm1 / (2 pi Cc) | 112.3 MHz | 118.94 MHz with the other poles and the zero (predict-2) |
| gm2 | 8.0001 x 306.07 uA | 2.4486 mS | 2.449 mS (size-2) |
| C_X | Cgg(m_cs) 212.7 + Cd(m_ncas) 33.8 + Cd(m_pcas) 44.0 fF | 290.4 fF | |
| C_L | Cs/2 1030.6 + Cd(m_cs, m_sink) 79.1 + C1 (1 - beta) 553.0 fF | 1662.7 fF | |
| second pole p2 | gm2 Cc / (C_X Cc + C_X C_L + Cc C_L) | 1.042e9 rad/s, 165.9 MHz | |
| Rz, zero | 3 / gm2 at ss_hot; zero 1/(Cc (Rz - 1/gm2)) | 1445.2 ohm, gm2 Rz = 3.539 at tt; left half-plane zero at 7.92e8 rad/s | 1445 ohm (size-2) |
| A1 | gm/ID_in / (gm/ID_in / (G_in G_ncas) + gm/ID_load / (G_pcas G_load)) | 885.9, 58.95 dB | |
| A2 | gm/ID_cs / (gm/ID_cs / G_cs + gm/ID_sink / G_sink) | 45.32, 33.13 dB | |
| DC gain | A1 A2 | 92.07 dB | 92.0736 dB (predict-2) |
| first-stage noise, input | 2 kT (0.7469 + 1.0035 x 0.5002) / (beta Cc) / 2^2 | 4.585e-9 V2, 67.7 uVrms | |
| second stage and Rz, input | 2 kT (0.8983 + 0.8067 + 3.539) / C_L x p2/(omega_c + p2) / 2^2, the band factor 0.582 | 3.659e-9 V2, 60.5 uVrms | |
| opamp noise | sum of the two | 90.80 uVrms | 90.7993 uVrms (predict-2) |
| total noise | with kT/C | 112.17 uVrms | 112.173 uVrms (predict-2) |
| slew rate | 2 min(i1/Cc, i2/(C_L + Cc)) = 2 min(126.9, 106.3) V/us | 212.5 V/us | |
| slewing time | (2 V - SR/omega_c0) / SR, SR/omega_c0 = 0.301 V | 7.995 ns | 7.99468 ns (predict-2) |
| linear settling | zeta 1.039, omega_n 1.467e9 rad/s: poles at -1.109e9 and -1.942e9 rad/s; over 10.01 ns | 10.6 uV | |
| static error | 1.1 V / (1 + A beta) | 59.1 uV | |
| settle error | (10.6 + 59.1) uV / 2 V | 0.00349 % | 0.00348821 % (predict-2) |
| supply | (2 x 154.58 + 2 x 306.07) uA x 1.2 | 1.1056 mA | 1.10556 mA (predict-2) |

At tt the finite gain gives 59 of the 70 uV. At ss_hot, the binding corner for settling, predict-2 gives 0.01215 %
against the 0.0125 % target. The second stage slews for 8.4 ns there: the current is what the area objective
leaves, and the switches are still to come out of the other half of the row. The Miller capacitor is set by
noise at tt_hot (design review R7): 136.569 uVrms predicted against the 136.6 uVrms target, kT/C 80.09 uVrms and
the opamp 110.62 uVrms (predict-2).

## Per corner (predict-2)

| corner | DC gain dB | settle % | noise uVrms | PM deg | f_c MHz | slewing ns |
|---|---|---|---|---|---|---|
| tt | 92.07 | 0.00349 | 112.17 | 71.3 | 118.9 | 7.99 |
| ss_hot | 89.47 | 0.01215 | 123.49 | 73.2 | 82.3 | 8.39 |
| ff_cold | 93.08 | 0.00266 | 104.35 | 66.6 | 156.9 | 7.40 |
| tt_hot | 89.81 | 0.00757 | 136.57 | 68.0 | 99.0 | 6.94 |

Supply 1.106 mA at tt with the 20 % bias share. Drawn-area estimate (size-2): array 8412 um2, Miller capacitors
1835 um2, devices 1854 um2, total 12101 um2 against the 40000 um2 row.

## settle_mc (size-2)

Predicted 0.57 % for the sized stage against the 0.025 % row: the offset binds. 2.5 sigma(Vos)/beta = 11.4 mV
at the output (sigma(Vos) 2.11 mV of m_in and m_load from the kit's Pelgrom parameters, delvto 7 mV um and 4.5 mV
um, factuo 0.5 % um and 0.4 % um); the capacitor term 2.5 x 0.98 V x sigma(Delta)/sqrt(2) is 0.94 mV. From
capacitors alone the row would need sigma(Delta) 0.0248 %: 3243 um2 per capacitor, about 4.9 pF, 27974 um2 of
array; with that load no current up to 12 mA per branch on the sizer's grid meets the 60 deg phase-margin
target (best -32.1 deg with the choice set of the sized stage). The three attempts of the plan
(docs/settle-mc-attempts.md) are not run yet.

## Limits of the model

- Drain capacitance: 0.66 fF/um (nmos) and 0.44 fF/um (pmos) of width, from probe-C at tt (docs/review.md); the
  tables hold none.
- The slewing step is 2 V differential on the whole load (the next stage's capacitors return holding the last
  residue, design review S5); the linear part is the envelope of a two-pole loop whose second pole gathers the
  non-dominant time constants less the zero's.
- Switch noise and switch resistance are left out (the switches are not sized); the settling target keeps half
  the row for them.
- The bias mirrors and the two CMFB circuits are a 20 % current share; their poles and noise are not modelled.
- The solver holds the Miller capacitor at its noise bound (a listed miss, docs/review.md F8).

The predictions are compared with ngspice once the ac, settle and noise benches exist (rows predict_gain,
predict_settle, predict_noise, pending).

## Table look-ups used above

```python
from gurpa.tables import load_table
t = load_table("build/tables", "sg13_hv_nmos", "mos_tt", 27.0)
vgs = t.vgs_for("id_w", 154.58e-6 / 53.88e-6, l_um=0.45, vds=0.5, vsb=0.5)       # m_in
print({k: t.at(k, l_um=0.45, vgs=vgs, vds=0.5, vsb=0.5) for k in ("gm_id", "gm_gds", "cgg_gm", "gamma")})
```

and the same for each device at its (VDS, VSB): m_tail (0.4, 0), m_in (0.5, 0.5), m_ncas (1.0, 1.0), m_pcas
(0.4, 0.4), m_load (0.4, 0), m_cs (1.5, 0), m_sink (1.5, 0) V.
