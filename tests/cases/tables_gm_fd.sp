* tables_gm_fd.sp: gm/ID of sg13_hv_nmos by finite difference (tests/test_tables.py, hand check of the plan)
* Bias from the .param line: mos_tt, 27 C, W 10 um, ng 1. Three operating points: VGS - 5 mV, VGS, VGS + 5 mV.
* fd_gm = (ID(VGS + 5 mV) - ID(VGS - 5 mV)) / 10 mV, fd_id = ID(VGS), fd_gm_id = fd_gm / fd_id,
* ID = -I(VD), the drain terminal current.
.param l_um=1.0 vds=1.2 vsb=0 vgs=1.0
.lib cornerMOShv.lib mos_tt
.temp 27
.options abstol=1e-16 reltol=1e-5
XM1 d g 0 b sg13_hv_nmos w=10u l={l_um*1e-6} ng=1 m=1
VD d 0 dc {vds}
VG g 0 dc {vgs}
VB b 0 dc {-vsb}
.control
set num_threads=1
set noaskquit
set numdgt=10
let fd_vgs = 0
let fd_vds = 0
let fd_vsb = 0
let fd_id = 0
let id_lo = 0
let id_hi = 0
op
let const.fd_vgs = v(g)
let const.fd_vds = v(d)
let const.fd_vsb = -v(b)
let const.fd_id = -i(vd)
setplot const
let vlo = fd_vgs - 5e-3
let vhi = fd_vgs + 5e-3
alter vg dc = $&vlo
op
let const.id_lo = -i(vd)
setplot const
alter vg dc = $&vhi
op
let const.id_hi = -i(vd)
setplot const
let fd_gm = (id_hi - id_lo)/10e-3
let fd_gm_id = fd_gm/fd_id
print fd_vgs fd_vds fd_vsb
print fd_id fd_gm fd_gm_id
quit
.endc
.end
