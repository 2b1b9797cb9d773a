* fingers as extraction writes them: one finger the other way round, one with other junctions, two dummies
.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
X0 a2 TOPP tail VSS sg13_hv_nmos ad=1p pd=5u as=0.5p ps=3u w=4.51u l=0.45u
X1 tail TOPP a2 VSS sg13_hv_nmos ad=0.5p pd=3u as=1p ps=5u w=4.51u l=0.45u
X2 a2 TOPP tail VSS sg13_hv_nmos ad=1p pd=5u as=0.5p ps=3u w=4.51u l=0.45u m=2
X3 a2 TOPP tail VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4.51u l=0.45u
X4 VSS VSS VSS VSS sg13_hv_nmos w=4.51u l=0.45u
X5 VSS VSS VSS VSS sg13_hv_nmos w=4.51u l=0.45u
X6 TOPP c1 cap_cmim w=6.5u l=6.5u
X7 a1 TOPN tail VSS sg13_hv_nmos ad=1p pd=5u as=0.5p ps=3u w=4.51u l=0.45u
.ends
.subckt side a b
X0 a b a b sg13_hv_pmos w=1u l=1u
.ends
.subckt other a b
X0 a b a b sg13_hv_pmos w=1u l=1u
.ends
