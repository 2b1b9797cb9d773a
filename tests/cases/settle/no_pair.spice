* stage whose summing node reaches capacitors and switch channels only
.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
X3 TOPP PHI1E VCMI VSS sg13_hv_nmos w=4.3u l=0.45u
X4 TOPP C1BP cap_cmim l=6.5u w=6.5u
X5 A2 TOPN TAIL VSS sg13_hv_nmos w=4.51u l=0.45u
.ends
