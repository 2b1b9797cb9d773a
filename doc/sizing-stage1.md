# Sizing of cfcs_stage1

The first stage as `gurpa size specs/stage1.toml` sized it (run size-3, doc/design_review.rst; `designs/stage1.toml`):
16 + 16 units of 6.5 um per side, a first stage of 350.9 uA per side, a second stage of 461.1 uA per side, a
Miller capacitor of 1003 fF with a nulling resistor of 1271.6 ohm, 1.949 mA at tt with the 20 % bias share. The
figures per corner come from `python3 -m gurpa predict designs/stage1.toml` (run predict-3,
`build/predict/stage1.csv`). The model that both commands use is held to a transient of the schematic opamp in
a stage of ideal switches and capacitors (the settle probe, benches/probes/README.md) and to the signoff benches
on the extracted cell; the comparison is below.

## Specification and targets

| row | limit | sizer's target | why |
|---|---|---|---|
| noise (sampled, input-referred) | 150 uVrms | 136.6 uVrms | less the noise bench's 95 % half-width, 1.96/sqrt(2 x 200) = 9.8 % |
| settle at 18 ns | 0.025 % | 0.0125 % on the envelope | half the row; the other half is the model's margin against the settle bench |
| opamp DC gain | 75 dB | 81 dB | 6 dB margin at every corner |
| phase margin | 55 deg | 60 deg | at every corner |
| supply at tt | 3 mA | 3 mA | 20 % of the signal current held for bias and the two CMFB circuits |

## The model of the amplifying phase

`gurpa/sizing/halfcircuit.py` holds one side of the stage in PHI2 as a linear circuit of nine node voltages:

| node | elements |
|---|---|
| a, the NMOS cascode's source | the input pair's current gm1 vs in, the cascode's gm_nc out, Cgg of the cascode and the pair's drain |
| X | the cascode's current in, gm1 / A1 to ground, C_X (Cgg of m_cs, drains of both cascodes), Rz to z |
| z | Rz from X, Cc to the output |
| output | gm2 X out, gm2 / A2 to ground, the drains of m_cs and m_sink, the output CMFB's capacitor c_s, s_fb to b1, the next stage's bottom-plate switch to nb |
| b1, b2 | C1 and C2 to the summing node; s_fb to the output, s_refp or s_refn to the reference (the worse of the two at each corner) |
| summing node | C1, C2, the array's top-plate wiring and Cgg of the input pair; a 1 Gohm leak as the benches have |
| nb, nt | the next stage's C1 + C2 between them, its top-plate wiring on nt, its PHI1E gate from nt to VCMI |

Each PHI2 gate carries its own capacitance on both terminals (1.11 fF per um of NMOS and 0.91 fF per um of
PMOS width when on, run sw-c). The rppd of Rz takes its corner's sheet resistance and temperature terms
(cornerRES.lib, resistors_mod.lib), so the drawn 1 x 4.68 um reads 1272 ohm at tt, 1413 ohm at ss_hot and 1146
ohm at ff_cold.
The devices sit at the drain and bulk voltages that the drawn bias gives them (gurpa.sizing.predict.bias_voltages,
from the diodes of VRX, VBPC, VBNC and the IBIAS mirror), and the stages carry the currents their mirrors deliver
at those voltages (the tail 3 % under its replica, the second stage 6 % over it at tt).

Settling starts from the PHI1 reset: the outputs and X shorted, the bottom plates at the sampled input, the next
stage's bottom plate at its predecessor (0 V or the opposite residue). The input pair first delivers its whole
branch current i1, so the loop runs with a constant current into node a until gm1 vs falls within i1. The state
at that instant is handed to the closed loop, whose response is the sum of its modes (eigenvalues and residues of
the nine-node circuit). Both segments are exact solutions of the piecewise-linear circuit; the time-stepped
macro-model (`halfcircuit.stepped`, 5 ps steps, the pair's current clipped) reads the same envelope within 0.1 %
at the sized point (size-3: 0.01001 % both at tt_hot). The sizer's criterion is the envelope, the largest error
from 16 ns after PHI2 rises to the end of PHI2, over the conversions at Vin = 0.98, 0.02 and 0.05 Vref (residues
0.96, -0.96 and the comparator-error 1.1 V) and both predecessors, with the next stage's PHI1E gate at its bound
(882 ohm at ss_hot) and at 1 ohm, the worse of the two. Static and dynamic errors enter with their signs.

The loop gain is computed two ways on the same circuit: cut at the input pair's transconductance, and as the loop
bench measures it, with a voltage and a current injected between the output and its load (Tian's formula). They
agree within 0.1 deg (tests/test_sizing.py::test_phase_margin_against_hand). The noise is the stationary
variance of the voltage across the next stage's capacitor from the Lyapunov equation, with the white channel noise
of the pair and loads (gamma from the tables), the NMOS cascode, the second stage and its sink, Rz and both PHI2
gates; the next stage's own switches are left out (their noise is its sampling noise).

## Search

The search takes every device-choice set (60) on the array whose kT/C takes about half the noise power, on every
fourth current of each grid, in one batch, and keeps the three sets of least quick area. For each of them the
arrays are ranked the same way and the three best searched in full on every other current: per i1 the least i2
that settles at the slowest corner with the margin at the fastest (bisection), then the boundary points at every
corner over the candidates Cc = (0.5, 0.7, 1, 1.4, 2) x beta gm1 C_L / gm2 and Rz = (1.25, 1.75, 2.5) / gm2 and
the Rz that puts the zero on the second pole. The candidate of least Miller area that meets the phase margin, the
settling envelope and the noise at every corner wins at each point, and the point of least drawn area over
everything searched is the design. `make bench` runs the whole command three times: 8.65 s CPU per run on
average, 9.29 s the largest, against the 10 s budget.

## Bias and switch rules

gurpa/sizing/bias.py sizes the opamp's bias, CMFB and PHI1 reset devices from the signal path that the search
chose. gurpa/circuits/opamp.py names the circuit.

| part | rule |
|---|---|
| replicas | a replica carries its reference's current density at the same L, so its VGS is the reference's: W = W_ref I / I_ref. MREF (the IBIAS diode), the sinks and the CMFB1 tails are replicas of MTAIL; MRX of MCS (VRX = VDD - VSG_cs, the common mode of X that gives the second stage i2); the CMFB1 diodes of MLD; the CMFB2 diodes of MSK; the CMFB2 tail of MBP |
| currents | 10 uA into IBIAS; 10 uA in each bias branch (VBP, VBNC, VBPC, VRX); each CMFB1 tail 0.1 i1, the CMFB2 tail 0.2 i2; their sum stays within the search's 20 % bias share |
| MBP and the CMFB pairs | a gm/ID and L each (MBP 6 /V at 0.5 um, CMFB1 pair 10 /V at 1 um, CMFB2 pair 8 /V at 0.5 um); W from the tables at tt |
| cascode gates | diodes whose VGS at tt meets the headroom plan: VBNC = V_A + VGS_ncas with V_A = VCMI - VGS_in + vdsat_in + 0.1 V, and VDD - VBPC = vdsat_load + 0.1 V + VSG_pcas; W = I_branch / (ID/W at that VGS, VDS = VGS, VSB = 0) at the shortest L of 1, 2 and 5 um that leaves W >= 0.5 um |
| sense resistors | RS >= 20 / (gds_cs + gds_sink) at every corner's table figures, so that the two resistors cost the second stage's gain at most 20 log10(1 + 1/20) = 0.42 dB; rhigh 0.5 um wide |
| sense capacitors | a cap_cmim across each sense resistor, twice the Cgg of the CMFB2 pair at tt. Without it the sense node's pole (RS/2 with the pair's gate) sits near the common-mode crossover (doc/design_review.rst, F10); with it the sense is a capacitive divider there |
| RZ | rppd 1 um wide, its length from the model's sheet and end resistance for the sized Rz |
| PHI1 reset switches | R_on (ID/W at VDS = 0.2 V, the chord) at the corner where it is largest, gate at that corner's supply (or 0 V), channel at VCMO (outputs) or VDD - VSG_cs (X), times the capacitance it discharges (Cc plus the amplifying phase's output load, C1 + the next stage's C1 + C2) is at most 18 ns / 10 |
| PHI1 inverter | the smallest logic gate, 1 um wide at the shortest L |

gurpa/sizing/switches.py sizes every switch of the stage at the shortest L. Each switch node is drawn as one
sg13_hv_nmos, one sg13_hv_pmos or a transmission gate of both, whichever meets its target at every corner and
channel voltage with the least gate area W_n L_n + W_p L_p. For a transmission gate the ratios W_p / W_n from 0.25 to
4 in steps of 0.25 are tried. The design file names the kind of each node. The top-plate gate is the exception: it
is always a transmission gate with W_p = 0.5 W_n, because its channel charge at the sampling instant enters the
residue. On the schematic stage at tt an NMOS alone made the error of the conversion at +0.98 Vref 154 uV larger
than that of the conversion at -0.02 Vref with the same residue, and the gate with the half-width PMOS leaves 11 uV
(run topq-1, doc/stage1.md).

| switch | joins | target at every corner | kind |
|---|---|---|---|
| s_in (PHI1) | a bottom plate to VSP or VSN, whose channel spans VCM_IN +- Vref/2 | R_on C1 <= 1 ns at the corner's cap factor | tg |
| s_top (PHI1E) | the summing node to VCMI while the stage samples | R_on (C1 + C2) <= 1 ns: s_in and the bootstrapped switch lie in series with it on the sampling path, and each bottom plate also carries its off PHI2 switches (s_fb, s_refp and s_refn, 462 um of width); the rule counts none of them | tg, its PMOS half the NMOS width |
| s_fb (PHI2) | the feedback capacitor's bottom plate to the output, whose channel swings VCMO +- 1.1 Vref / 2 (the comparator-error residue) | R_on C1 <= 0.1 / (2 pi fc), fc the predicted crossover at that corner and C1 at its cap factor: a tenth of the loop's time constant | tg |
| s_refp (PHI2) | the other capacitor's bottom plate to VREFP = VCM_IN + Vref/2 | the same as s_fb | pmos |
| s_refn (PHI2) | the other capacitor's bottom plate to VREFN = VCM_IN - Vref/2 | the same as s_fb | nmos |

The gates of the switches are driven by inverter chains from the logic (gurpa/sizing/switches.py, size_drivers).
The last inverter of a chain drives the NMOS gates (the true line) and the one before it the PMOS gates (the
complement). Each is sized so that R_on C of its slower device on its load stays within 150 ps at every corner,
with the PMOS twice as wide as the NMOS. The load is the gate capacitance of the devices it drives: 2.47 fF per um
of NMOS width and 2.0 fF per um of PMOS width at the shortest L, on (run gate-cap, tests/cases/gate_cap.sp). Earlier
stages carry the input of the next with the same rule down to the logic size (1 um NMOS, 2 um PMOS), and one small
inverter more is put first where the count would give the last line the wrong sense.

R_on of a switch at channel voltage V is 1 / (W_n g_n(V) + W_p g_p(V)) with the absent device's term left out, with g = ID/W / VDS at VDS = 0.2 V from the
tables (the chord, above the small-signal on-resistance), the gate at the corner's supply (NMOS) or 0 V (PMOS),
and VSB = V (NMOS) or VDD - V (PMOS), 12 points over the swing. The tables' VSB runs to 2.0 V, and a device
beyond it is counted as off. Between the VSB points 1.0 V and 2.0 V the look-up is linear: at ss_hot, 1.5 V, it
reads the PMOS on-resistance 6.3 % low and the NMOS one 1.8 % high against ngspice (tests/test_bias.py), which the
share of a tenth leaves room for.

## Figures per corner (predict-3)

| corner | DC gain dB | error at 18 ns % | envelope % | held error % | noise uVrms (kT/C, opamp) | PM deg | fc MHz |
|---|---|---|---|---|---|---|---|
| tt | 88.13 | 0.00515 | 0.00589 | 0.00468 | 90.3 (65.8, 61.9) | 64.0 | 194.1 |
| ss_hot | 87.05 | 0.00861 | 0.00942 | 0.00527 | 103.0 (72.0, 73.7) | 67.6 | 141.3 |
| ff_cold | 85.45 | 0.00647 | 0.00673 | 0.00640 | 82.8 (61.3, 55.7) | 61.1 | 229.6 |
| tt_hot | 86.90 | 0.00548 | 0.00743 | 0.00541 | 112.4 (79.9, 79.0) | 60.0 | 151.8 |

The noise is taken with the next stage's PHI1E gate at its bound, as the next stage loads the stage. The design
no longer sits on a noise bound: the envelope and the phase margin bind the currents and Cc.

## Held to simulation

Settle probe of this design (run probe-4, `tests/cases/settle_probe_e496d60.csv`; probe-2 on 33758d1 read every error within 0.4 uV and every noise within 0.3 uVrms of it), the model with ideal switches
as the probe has them; the worst of the six cases at 18 ns and the envelope, uV at the output:

| corner | next PHI1E | model at 18 ns | probe at 18 ns | ratio | model envelope | probe envelope | held, model / probe |
|---|---|---|---|---|---|---|---|
| tt | bound | 99.9 | 82.5 | 1.21 | 101.6 | 89.4 | -81.3 / -75.4 |
| tt | 1 mohm | 93.7 | 80.0 | 1.17 | 94.2 | 85.3 | -81.4 / -75.4 |
| ss_hot | bound | 122.1 | 51.4 | 2.37 | 125.1 | 89.1 | -91.7 / -81.0 |
| ss_hot | 1 mohm | 106.1 | 65.5 | 1.62 | 109.0 | 79.9 | -91.7 / -81.0 |
| ff_cold | bound | 129.6 | 108.6 | 1.19 | 132.9 | 111.1 | -111.4 / -90.7 |
| ff_cold | 1 mohm | 128.1 | 111.1 | 1.15 | 128.1 | 112.6 | -111.4 / -90.7 |
| tt_hot | bound | 118.8 | 88.4 | 1.34 | 153.1 | 97.6 | -94.1 / -87.8 |
| tt_hot | 1 mohm | 108.2 | 81.8 | 1.32 | 108.2 | 103.6 | -94.1 / -87.8 |

The stage settles well inside the half share: the probe's worst error is 111.1 uV (0.0056 %) at ff_cold and
65.5 uV (0.0033 %) at ss_hot against 250 uV, and most of it is the held error of finite gain. The model reads
high everywhere, because its DC gain reads 1.5 to 2.8 dB under the ac bench (the bias voltages of the narrow
diodes come from tables drawn at W = 10 um), which makes its held error 7 to 23 % too large. At ss_hot with the
PHI1E gate at its bound the probe's held error (-93.5 uV) and dynamic part (+46.1 uV) cancel in part at 18 ns, so
the ratio there is 2.37, outside the x2 of predict_settle (a listed miss, gurpa:misses:settle_model_ss_hot); the
envelope there reads 1.40. tests/test_settle_model_probe.py holds the worst error at 18 ns at tt within x1.3
with every case's sign, and the held errors at every corner within 25 %.

The same comparison on the design before the resize (run probe-1, commit 8711384) read the probe up to 4x above
the model of that commit; the causes, found one by one against the probe, were Rz at its corner (1608 against
1445 ohm at ss_hot), the stages' real currents (i2 6 % over the sized value at tt), the slewing segment (a ramp
of the whole drive read 2x high against the clipped macro-model) and, for the loop, the PHI2 gates' own
capacitance (on a design of the resize's search, the model's margin read 4.5 to 8 deg over the schematic loop
bench without it and within 0.3 deg with it, run sim-2).

Noise, uVrms at the converter input (probe-2 against the model with ideal switches):

| corner | next PHI1E | probe kT/C | probe amplified | probe total | model total |
|---|---|---|---|---|---|
| tt | bound | 66.8 | 70.8 | 97.3 | 89.9 |
| tt_hot | bound | 81.3 | 89.0 | 120.6 | 111.7 |
| tt_hot | 1 mohm | 81.3 | 138.2 | 160.4 | 147.4 |

The model reads 7.4 % low at tt_hot, outside the 3 % goal (gurpa:misses:noise_model_3pct). ngspice's per-device
noise of the probe at tt_hot splits the amplifying part into channel noise (59 % of the power, which the tables'
gamma holds), induced gate noise (11 %), flicker above the 1 kHz start of the band (12 %) and bulk, well and gate
resistance noise (18 %); the pair and its loads give 82 % of it, the second stage and its sink 11 %, the PHI2 gates
3 %. The stage meets the 136.6 uVrms target in the probe with the next stage's gate at its bound (120.6 uVrms),
but with that gate at 1 mohm it reads 160.4 uVrms, over the 150 uVrms row: the next stage's PHI1E gate must
keep at least the resistance of its bound at tt_hot, or the noise bench will fail (noted in the noise row of
signoff/pending).

On the extracted cells (run so-10) the phase margin reads 62.64, 65.38, 58.86 and 57.62 deg at tt, ss_hot,
ff_cold and tt_hot against 64.0, 67.6, 61.1 and 60.0 deg predicted: the model is 1.4 to 2.4 deg optimistic, the
wiring's share. The DC gain reads 89.81, 89.03, 88.19 and 88.44 dB, 1.55 to 2.75 dB over the prediction.

## Hand calculations

tests/test_sizing.py holds the half circuit to closed forms on a near-ideal integrator (gm1 / (s Cc)):

| case | closed form | held within |
|---|---|---|
| doublet: a reference switch of 5 kohm puts a pole-zero pair in the feedback | poles of s^2/wp + s (1 + wu/wz) + wu; slow residue -(C2/C1) wu wp / (s2 (s2 - s1)) | 0.5 % on the slow term's amplitude and time constant |
| phase margin with s_fb of 2 kohm in the feedback | wc from wc^2 (1 + wc^2/wf^2) = wu^2, PM = 90 - atan(wc/wf) | 0.2 deg, 0.5 % on fc |
| switch noise alone | kT / C2 across the reference switch | 1 % |
| first stage noise | kT gamma / (beta Cc) per side (the thesis, eq. 3.4) | 2 % |
| held error | r / (1 + A beta) | 2 % |

tests/test_predict_hand.py holds predict's ss_hot row to a hand calculation of the capacitors at the corner's
factor 1.1, beta, kT/C and the supply, and the held error to |r| / (1 + A beta) within 5 %.

## settle_mc (size-3)

Predicted 0.622 % for the sized stage against the 0.025 % row: the offset binds. 2.5 sigma(Vos)/beta = 12.29 mV
at the output (sigma(Vos) 2.29 mV of m_in and m_load from the kit's Pelgrom parameters), against 0.94 mV from the
capacitors (sigma(Delta) 0.0544 %). tests/test_predict_mc.py holds both terms to the hand formulas and the pick of
the binding term with each term the larger. From capacitors alone the row would need sigma(Delta) 0.0226 %: 3910
um2 per capacitor, about 5.9 pF, 32527 um2 of array, and no current on the sizer's grid (to 12 mA per branch)
settles that load. The three attempts of the plan (doc/settle-mc-attempts.md) are not run yet.

## Limits of the model

- The tables hold the devices at W = 10 um; narrow diodes of the bias (m_bnc, 0.79 um) sit off them, and the
  predicted gain reads up to 2.75 dB low.
- The noise leaves out flicker, induced gate noise beyond the tables' split and the parasitic resistances.
- The search ranks devices on their footprint sum; the drawn opamp's box is given by
  `gurpa.sizing.area.opamp_area_m2` (equal to the drawn cell), which the search does not use.
- The second stage slews without a limit in the model. The probe's slewing time (PHI2 rise to the last error of
  0.3 V) is 1.05 to 2.17 ns; the model's slewing segment ends where the pair leaves its limit, 1.07 to 1.41 ns.
