* hierarchical stage: the pair inside the opamp, the summing node through the array and the opamp
.subckt pair_half d g s b
XM d g s b sg13_hv_nmos w=22.55u l=0.45u ng=5 m=1
.ends pair_half
.subckt cfcs_opamp VINP VINN VOUTP VOUTN SENSEP SENSEN VCMO IBIAS PHI1 VDD VSS
XMIN1 A1 VINP TAIL VSS sg13_hv_nmos w=45.1u l=0.45u ng=10 m=1
XMIN2A A2 VINN TAIL VSS sg13_hv_nmos w=22.55u l=0.45u ng=5 m=1
XMIN2B A2 VINN TAIL VSS pair_half
XMTAIL TAIL IBIAS VSS VSS sg13_hv_nmos w=267.57u l=1u ng=54 m=1
.ends cfcs_opamp
.subckt cfcs_caparray TOPP C1BP C2BP TOPN C1BN C2BN VSS
XC1P TOPP C1BP cap_cmim w=6.5u l=6.5u
XC1N TOPN C1BN cap_cmim w=6.5u l=6.5u
.ends cfcs_caparray
.subckt cfcs_stage1 VSP VSN VOUTP VOUTN VREFP VREFN VCMI VCMO D S PHI1 PHI1E PHI2 IBIAS VDD VSS
xarr TOPP C1BP C2BP TOPN C1BN C2BN VSS cfcs_caparray
xop TOPN TOPP VOUTP VOUTN VOUTP VOUTN VCMO IBIAS PHI1 VDD VSS cfcs_opamp
xspare TOPN TOPP VOUTP VOUTN VOUTP VOUTN VCMO IBIAS PHI1 VDD VSS cfcs_opamp
.ends cfcs_stage1
