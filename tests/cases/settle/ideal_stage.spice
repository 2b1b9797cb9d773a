* ideal stand-in of cfcs_stage1: gain 1e4 without poles, conductance switches, input devices that copy their gate
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
e1 d s g s 1
.ends sg13_hv_nmos

.subckt ideal_opamp vinp vinn voutp voutn vcmo phi1 vdd vss
xmin1 a1 vinp vss vss sg13_hv_nmos w=10u l=1u
xmin2 a2 vinn vss vss sg13_hv_nmos w=10u l=1u
bp voutp vcmo v = (1 - v(phi1, vss) / v(vdd, vss)) * 5e3 * v(a1, a2)
bn voutn vcmo v = -(1 - v(phi1, vss) / v(vdd, vss)) * 5e3 * v(a1, a2)
.ends ideal_opamp

.subckt ideal_network vsp vsn voutp voutn vrefp vrefn vcmi topp topn d s phi1 phi1e phi2 vdd vss
c1p topp c1bp 1p
c2p topp c2bp 1p
c1n topn c1bn 1p
c2n topn c2bn 1p
btp topp vcmi i = v(topp, vcmi) * (v(phi1e) / v(vdd) * 1e-2 + 1e-12)
btn topn vcmi i = v(topn, vcmi) * (v(phi1e) / v(vdd) * 1e-2 + 1e-12)
bs1p c1bp vsp i = v(c1bp, vsp) * (v(phi1) / v(vdd) * 1e-2 + 1e-12)
bs2p c2bp vsp i = v(c2bp, vsp) * (v(phi1) / v(vdd) * 1e-2 + 1e-12)
bs1n c1bn vsn i = v(c1bn, vsn) * (v(phi1) / v(vdd) * 1e-2 + 1e-12)
bs2n c2bn vsn i = v(c2bn, vsn) * (v(phi1) / v(vdd) * 1e-2 + 1e-12)
bx x vss v = (v(d) * v(s) + (v(vdd) - v(d)) * (v(vdd) - v(s))) / (v(vdd) * v(vdd))
bh h vss v = v(d) / v(vdd)
bk k vss v = v(phi2) / v(vdd) * 1e-2
bf1p c1bp voutp i = v(c1bp, voutp) * (v(k) * v(x) + 1e-12)
bf1n c1bn voutn i = v(c1bn, voutn) * (v(k) * v(x) + 1e-12)
bf2p c2bp voutp i = v(c2bp, voutp) * (v(k) * (1 - v(x)) + 1e-12)
bf2n c2bn voutn i = v(c2bn, voutn) * (v(k) * (1 - v(x)) + 1e-12)
br2p c2bp vrefp i = v(c2bp, vrefp) * (v(k) * v(x) * v(h) + 1e-12)
br2q c2bp vrefn i = v(c2bp, vrefn) * (v(k) * v(x) * (1 - v(h)) + 1e-12)
br1p c1bp vrefp i = v(c1bp, vrefp) * (v(k) * (1 - v(x)) * v(h) + 1e-12)
br1q c1bp vrefn i = v(c1bp, vrefn) * (v(k) * (1 - v(x)) * (1 - v(h)) + 1e-12)
br2n c2bn vrefn i = v(c2bn, vrefn) * (v(k) * v(x) * v(h) + 1e-12)
br2m c2bn vrefp i = v(c2bn, vrefp) * (v(k) * v(x) * (1 - v(h)) + 1e-12)
br1n c1bn vrefn i = v(c1bn, vrefn) * (v(k) * (1 - v(x)) * v(h) + 1e-12)
br1m c1bn vrefp i = v(c1bn, vrefp) * (v(k) * (1 - v(x)) * (1 - v(h)) + 1e-12)
.ends ideal_network

.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
xnet VSP VSN VOUTP VOUTN VREFP VREFN VCMI TOPP TOPN D S PHI1 PHI1E PHI2 VDD VSS ideal_network
xop TOPN TOPP VOUTP VOUTN VCMO PHI1 VDD VSS ideal_opamp
rbias IBIAS VSS 100k
.ends cfcs_stage1
