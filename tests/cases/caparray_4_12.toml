# Test case written for the layout tests: unequal C1 and C2 counts and a non-square unit.
[caparray]
unit_w = 5.0e-6
unit_l = 6.0e-6
c1_units = 4
c2_units = 12
rows = 4
cols = 8
dummy_rings = 1
guard_w = 0.78e-6
guard_space = 1.0e-6

# An opamp table of the shape that gurpa size writes (the loader needs one; the array tests do not read it).
[opamp]
i1 = 2.0e-4
i2 = 4.0e-4
cc_w = 25.0e-6
cc_l = 25.0e-6
rz = 800.0
[opamp.m_in]
model = "sg13_hv_nmos"
w = 40.0e-6
l = 0.5e-6
nf = 4
m = 1
[opamp.m_ncas]
model = "sg13_hv_nmos"
w = 20.0e-6
l = 0.45e-6
nf = 2
m = 1
[opamp.m_pcas]
model = "sg13_hv_pmos"
w = 40.0e-6
l = 0.4e-6
nf = 4
m = 1
[opamp.m_load]
model = "sg13_hv_pmos"
w = 20.0e-6
l = 1.0e-6
nf = 2
m = 1
[opamp.m_tail]
model = "sg13_hv_nmos"
w = 20.0e-6
l = 1.0e-6
nf = 2
m = 1
[opamp.m_cs]
model = "sg13_hv_pmos"
w = 80.0e-6
l = 0.4e-6
nf = 8
m = 1
[opamp.m_sink]
model = "sg13_hv_nmos"
w = 20.0e-6
l = 1.0e-6
nf = 2
m = 1
