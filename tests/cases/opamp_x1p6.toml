# Test case for the opamp's area model (tests/test_area_opamp.py): designs/stage1.toml resized.
# Every opamp and bias width x1.6 (fingers redrawn by the sizer's rules), Cc side x1.2, i1 and i2 x1.6,
# r_z and r_s x1/1.6, c_s capacitance x1.6.

[caparray]
unit_w = 6.500e-6
unit_l = 6.500e-6
c1_units = 16
c2_units = 16
rows = 8
cols = 8
dummy_rings = 1
guard_w = 0.780e-6
guard_space = 1.000e-6

[opamp]
i1 = 2.4733e-04
i2 = 4.8971e-04
cc_w = 34.130e-6
cc_l = 34.130e-6
rz = 903.2

[opamp.m_in]
model = "sg13_hv_nmos"
w = 86.220e-6
l = 0.450e-6
nf = 18
m = 1

[opamp.m_ncas]
model = "sg13_hv_nmos"
w = 81.990e-6
l = 0.450e-6
nf = 18
m = 1

[opamp.m_pcas]
model = "sg13_hv_pmos"
w = 159.840e-6
l = 0.400e-6
nf = 32
m = 1

[opamp.m_load]
model = "sg13_hv_pmos"
w = 84.240e-6
l = 0.500e-6
nf = 18
m = 1

[opamp.m_tail]
model = "sg13_hv_nmos"
w = 188.860e-6
l = 1.000e-6
nf = 38
m = 1

[opamp.m_cs]
model = "sg13_hv_pmos"
w = 233.040e-6
l = 0.400e-6
nf = 48
m = 1

[opamp.m_sink]
model = "sg13_hv_nmos"
w = 36.320e-6
l = 0.500e-6
nf = 8
m = 1

[bias]
ibias = 1.0000e-05
i_branch = 1.0000e-05
i_cmfb1 = 1.5458e-05
i_cmfb2 = 6.1215e-05

[bias.m_ref]
model = "sg13_hv_nmos"
w = 6.120e-6
l = 1.000e-6
nf = 2
m = 1

[bias.m_bsink]
model = "sg13_hv_nmos"
w = 6.120e-6
l = 1.000e-6
nf = 2
m = 1

[bias.m_bp]
model = "sg13_hv_pmos"
w = 5.040e-6
l = 0.500e-6
nf = 2
m = 1

[bias.m_bnc]
model = "sg13_hv_nmos"
w = 1.160e-6
l = 5.000e-6
nf = 1
m = 1

[bias.m_bpc]
model = "sg13_hv_pmos"
w = 2.880e-6
l = 1.000e-6
nf = 1
m = 1

[bias.m_rx]
model = "sg13_hv_pmos"
w = 7.620e-6
l = 0.400e-6
nf = 2
m = 1

[bias.m_c1tail]
model = "sg13_hv_nmos"
w = 9.440e-6
l = 1.000e-6
nf = 2
m = 1

[bias.m_c1pair]
model = "sg13_hv_nmos"
w = 7.800e-6
l = 1.000e-6
nf = 2
m = 1

[bias.m_c1dio]
model = "sg13_hv_pmos"
w = 8.460e-6
l = 0.500e-6
nf = 2
m = 1

[bias.m_c2tail]
model = "sg13_hv_pmos"
w = 30.800e-6
l = 0.500e-6
nf = 7
m = 1

[bias.m_c2pair]
model = "sg13_hv_pmos"
w = 30.590e-6
l = 0.500e-6
nf = 7
m = 1

[bias.m_c2dio]
model = "sg13_hv_nmos"
w = 3.640e-6
l = 0.500e-6
nf = 1
m = 1

[bias.m_so]
model = "sg13_hv_nmos"
w = 28.980e-6
l = 0.450e-6
nf = 6
m = 1

[bias.m_sx]
model = "sg13_hv_pmos"
w = 35.520e-6
l = 0.400e-6
nf = 8
m = 1

[bias.m_invp]
model = "sg13_hv_pmos"
w = 1.600e-6
l = 0.400e-6
nf = 1
m = 1

[bias.m_invn]
model = "sg13_hv_nmos"
w = 1.600e-6
l = 0.450e-6
nf = 1
m = 1

[bias.r_s]
model = "rhigh"
w = 0.500e-6
l = 84.520e-6

[bias.r_z]
model = "rppd"
w = 1.000e-6
l = 3.245e-6

[bias.c_s]
model = "cap_cmim"
w = 8.395e-6
l = 8.395e-6
