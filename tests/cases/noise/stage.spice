* cfcs_stage1 for the noise bench's tests: the summing nodes' capacitors and a few devices, never simulated
.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
X1 topp c1bp cap_cmim l=6.5u w=6.5u
X2 topp c2bp cap_cmim l=6.5u w=6.5u
X3 topn c1bn cap_cmim l=6.5u w=6.5u
X4 topn c2bn cap_cmim l=6.5u w=6.5u
X5 VSS VSS cap_cmim l=6.5u w=6.5u
X6 tail topp a2 VSS sg13_hv_nmos w=4.51u l=0.45u m=2
X7 tail topn a1 VSS sg13_hv_nmos w=4.51u l=0.45u m=2
X8 a1 vbp VDD VDD sg13_hv_pmos w=4.975u l=0.5u m=4
C1 topp VSS 1f
.ends cfcs_stage1
