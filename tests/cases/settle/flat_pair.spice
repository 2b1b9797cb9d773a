* flat stage: the pair's fingers on the summing nodes, one of them on a wiring piece of TOPP
.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
X0 xop_a1 TOPN xop_tail VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4.51u l=0.45u
X1 xop_a2 TOPP xop_tail VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4.51u l=0.45u
X2 xop_tail TOPP__3 xop_a2 VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u
+ w=4.51u l=0.45u
X3 TOPP PHI1E VCMI VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4.3u l=0.45u
X4 TOPP xnet_c1bp cap_cmim l=6.5u w=6.5u
R0 TOPP TOPP__3 0.5
X5 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4.51u l=0.45u
.ends
