# The design of opamp_offgrid.toml with r_s drawn 0.505 um wide, an odd multiple of 5 nm: the centre of each
# rhigh contact lies at w / 2, off the grid. A layout fixture only, not sized by gurpa size.
# Lengths are SI floats in metres on the 5 nm grid; currents in A; resistance in ohm.
# Targets: noise 136.6 uVrms (the 150 uVrms row less the noise bench's 95 % half-width, 9.8 %); settling 0.0125 % (half the 0.025 % row);
# DC gain 81 dB; phase margin 60 deg; supply 3.0 mA at tt with 20 % for bias and CMFB.

[caparray]
# Binds: noise at tt_hot (kT/C with the opamp's share), 119.1 uVrms against the 136.6 uVrms target.
# C1 = C2 = 12 x 64.41 fF = 773.0 fF per side at typical; matching alone needs 169 um2 per capacitor
# (sigma(Delta) 0.109 %, CFCS first order), the array has 507 um2: matching margin 3.01x in area.
unit_w = 6.500e-6
unit_l = 6.500e-6
c1_units = 12
c2_units = 12
rows = 6
cols = 8
dummy_rings = 1
guard_w = 0.780e-6
guard_space = 1.000e-6

[opamp]
# Cc binds on noise at tt_hot (design review R7): 1105.2 fF per side; drawn 1105.5 fF.
# i1, i2: settling binds at tt_hot, 0.0066 % against 0.0125 % (margin 47 %); phase margin 63.2 deg at ff_cold;
# supply 1.949 mA at tt against 3.0 mA.
i1 = 3.5088e-04
i2 = 4.6114e-04
cc_w = 27.095e-6
cc_l = 27.095e-6
rz = 1062.2

[opamp.m_in]
# gm/ID 12 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_nmos"
w = 122.330e-6
l = 0.450e-6
nf = 26
m = 1

[opamp.m_ncas]
# gm/ID 12 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_nmos"
w = 116.280e-6
l = 0.450e-6
nf = 24
m = 1

[opamp.m_pcas]
# gm/ID 10 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_pmos"
w = 226.780e-6
l = 0.400e-6
nf = 46
m = 1

[opamp.m_load]
# gm/ID 6 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_pmos"
w = 119.400e-6
l = 0.500e-6
nf = 24
m = 1

[opamp.m_tail]
# gm/ID 8 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_nmos"
w = 267.570e-6
l = 1.000e-6
nf = 54
m = 1

[opamp.m_cs]
# gm/ID 6 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_pmos"
w = 110.520e-6
l = 0.400e-6
nf = 24
m = 1

[opamp.m_sink]
# gm/ID 8 /V at tt; L from the choice set (gain and area)
model = "sg13_hv_nmos"
w = 66.150e-6
l = 0.500e-6
nf = 14
m = 1

[bias]
# Bias mirrors from IBIAS, CMFB1 (X against VRX), CMFB2 (output against VCMO), PHI1 reset (gurpa/sizing/bias.py).
# VBNC 1.743 V (V_A 0.809 V), VDD - VBPC 1.255 V at tt; bias and CMFB 212.4 uA per opamp at tt.
ibias = 1.0000e-05
i_branch = 1.0000e-05
i_cmfb1 = 3.5088e-05
i_cmfb2 = 9.2228e-05

[bias.m_ref]
model = "sg13_hv_nmos"
w = 3.820e-6
l = 1.000e-6
nf = 1
m = 1

[bias.m_bsink]
model = "sg13_hv_nmos"
w = 3.820e-6
l = 1.000e-6
nf = 1
m = 1

[bias.m_bp]
model = "sg13_hv_pmos"
w = 3.140e-6
l = 0.500e-6
nf = 1
m = 1

[bias.m_bnc]
model = "sg13_hv_nmos"
w = 0.720e-6
l = 5.000e-6
nf = 1
m = 1

[bias.m_bpc]
model = "sg13_hv_pmos"
w = 1.800e-6
l = 1.000e-6
nf = 1
m = 1

[bias.m_rx]
model = "sg13_hv_pmos"
w = 2.400e-6
l = 0.400e-6
nf = 1
m = 1

[bias.m_c1tail]
model = "sg13_hv_nmos"
w = 13.380e-6
l = 1.000e-6
nf = 3
m = 1

[bias.m_c1pair]
model = "sg13_hv_nmos"
w = 11.070e-6
l = 1.000e-6
nf = 3
m = 1

[bias.m_c1dio]
model = "sg13_hv_pmos"
w = 11.940e-6
l = 0.500e-6
nf = 3
m = 1

[bias.m_c2tail]
model = "sg13_hv_pmos"
w = 28.980e-6
l = 0.500e-6
nf = 6
m = 1

[bias.m_c2pair]
model = "sg13_hv_pmos"
w = 28.740e-6
l = 0.500e-6
nf = 6
m = 1

[bias.m_c2dio]
model = "sg13_hv_nmos"
w = 6.620e-6
l = 0.500e-6
nf = 2
m = 1

[bias.m_so]
# PHI1 reset: R_on <= 679 ohm at every corner
model = "sg13_hv_nmos"
w = 14.640e-6
l = 0.450e-6
nf = 3
m = 1

[bias.m_sx]
# PHI1 reset: R_on <= 679 ohm at every corner
model = "sg13_hv_pmos"
w = 20.150e-6
l = 0.400e-6
nf = 5
m = 1

[bias.m_invp]
model = "sg13_hv_pmos"
w = 1.000e-6
l = 0.400e-6
nf = 1
m = 1

[bias.m_invn]
model = "sg13_hv_nmos"
w = 1.000e-6
l = 0.450e-6
nf = 1
m = 1

[bias.r_s]
model = "rhigh"
w = 0.505e-6
l = 79.925e-6

[bias.r_z]
# nulling resistor 1062.2 ohm
model = "rppd"
w = 1.000e-6
l = 3.865e-6

[bias.c_s]
# across each sense resistor: 2 x Cgg of m_c2pair (50.4 fF) at tt
model = "cap_cmim"
w = 8.145e-6
l = 8.145e-6
