* Test case written for the ratio bench: caparray_ratio_case.spice with its ports in another order than
* gurpa.circuits.caparray.PORTS, on a continuation line (the bench reads the order from this .subckt line).
* One 7 um x 7 um cap_cmim unit per capacitor and known wiring capacitances. Hand figures at cap_typ (1.5 fF/um2, 40 aF/um of perimeter): one unit 73.5 + 1.12 = 74.62 fF;
* C1P = 74.62 + 2 = 76.62 fF, C2P = 74.62 + 3 = 77.62 fF, C1N = 74.62 + 3 = 77.62 fF, C2N = 74.62 + 2 = 76.62 fF;
* delta_p = +1.3052 %, delta_n = -1.2884 %. The cross couplings (to the other side's summing node) and the
* couplings to VSS do not count.
.subckt cfcs_caparray VSS C2BN TOPN C1BN
+ C2BP TOPP C1BP
X1 TOPP C1BP cap_cmim w=7u l=7u
X2 TOPP C2BP cap_cmim w=7u l=7u
X3 TOPN C1BN cap_cmim w=7u l=7u
X4 TOPN C2BN cap_cmim w=7u l=7u
Cw1 C1BP TOPP 2f
Cw2 C2BP TOPP 3f
Cw3 C1BN TOPN 3f
Cw4 C2BN TOPN 2f
Cw5 C1BP TOPN 1f
Cw6 C2BN TOPP 1f
Cw7 TOPP VSS 10f
Cw8 C1BP VSS 20f
.ends cfcs_caparray
