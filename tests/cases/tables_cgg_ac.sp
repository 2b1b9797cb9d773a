* tables_cgg_ac.sp: Cgg and gm of sg13_hv_nmos from AC currents (tests/test_tables.py)
* Bias from the .param line: mos_tt, 27 C, W 10 um, ng 1. 1 V AC on the gate at 1 MHz; drain, source and bulk
* held by sources (AC ground). ac_cgg = -Im(I(VG))/(2 pi f), the total gate capacitance; ac_gm = -Re(I(VD)).
.param l_um=0.45 vds=1.2 vsb=0 vgs=1.2
.lib cornerMOShv.lib mos_tt
.temp 27
.options abstol=1e-16 reltol=1e-5
XM1 d g 0 b sg13_hv_nmos w=10u l={l_um*1e-6} ng=1 m=1
VD d 0 dc {vds}
VG g 0 dc {vgs} ac 1
VB b 0 dc {-vsb}
.control
set num_threads=1
set noaskquit
set numdgt=10
op
let ac_vgs = v(g)
let ac_vds = v(d)
let ac_vsb = -v(b)
print ac_vgs ac_vds ac_vsb
ac lin 1 1e6 1e6
let ac_cgg = -imag(i(vg))/(2*pi*1e6)
let ac_gm = -real(i(vd))
let ac_cgg_gm = ac_cgg/ac_gm
print ac_cgg ac_gm ac_cgg_gm
quit
.endc
.end
