* cfcs_stage1 whose summing node TOPN has no sampling capacitor
.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
X1 topp c1bp cap_cmim l=6.5u w=6.5u
X2 topp c2bp cap_cmim l=6.5u w=6.5u
X6 tail topp a2 VSS sg13_hv_nmos w=4.51u l=0.45u m=2
.ends cfcs_stage1
