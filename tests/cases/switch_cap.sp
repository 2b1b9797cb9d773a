* switch_cap: capacitance of an hv switch that is on, one terminal driven, the other held
.lib cornerMOShv.lib mos_tt
.param vch=1.5
VDD vdd 0 3.3
VA a 0 dc {vch} ac 1
VB b 0 dc {vch}
XN a vdd b 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
VA2 a2 0 dc {vch} ac 1
VB2 b2 0 dc {vch}
XP a2 0 b2 vdd sg13_hv_pmos w=10u l=0.4u ng=2 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let c_nmos = -imag(i(VA)) / (2 * pi * 1e6)
let c_pmos = -imag(i(VA2)) / (2 * pi * 1e6)
print c_nmos c_pmos
.endc
.end
