* gate_cap: gate capacitance of hv devices that are on, drain and source at the rail
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
VGN gn 0 dc {vdd} ac 1
XN 0 gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
VGP gp 0 dc 0 ac 1
VDP dp 0 {vdd}
XP dp gp dp dp sg13_hv_pmos w=10u l=0.4u ng=2 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let c_nmos = -imag(i(VGN)) / (2 * pi * 1e6)
let c_pmos = -imag(i(VGP)) / (2 * pi * 1e6)
print c_nmos c_pmos
.endc
.end
