* tables_gamma_noise.sp: white drain-current noise of sg13_hv_nmos from `noise` against PSP's sid (tests/test_tables.py)
* Bias from the .param line: mos_tt, 27 C, W 10 um, ng 1. The drain current is sensed by HI (1 V/A), so the
* output noise at v(out) in V^2/Hz is the drain-current noise in A^2/Hz. Frequency 100 MHz, well above the
* flicker corner (PSP fknee, printed). PSP feeds its channel noise sid to the drain as two sources, "idid"
* (uncorrelated part) and "igig" (through the induced-gate-noise node); nz_chan is their sum. The last
* argument of `noise` (1 point per summary) makes ngspice keep the contribution of each noise source.
.param l_um=1.0 vds=1.2 vsb=0 vgs=1.0
.lib cornerMOShv.lib mos_tt
.temp 27
.options abstol=1e-16 reltol=1e-5
XM1 d g 0 b sg13_hv_nmos w=10u l={l_um*1e-6} ng=1 m=1
VD d 0 dc {vds}
VG g 0 dc {vgs} ac 1
VB b 0 dc {-vsb}
HI out 0 VD 1
.control
set num_threads=1
set noaskquit
set numdgt=10
op
let nz_vgs = v(g)
let nz_vds = v(d)
let nz_vsb = -v(b)
let nz_sid = @n.xm1.nsg13_hv_nmos[sid]
let nz_gm = @n.xm1.nsg13_hv_nmos[gm]
let nz_fknee = @n.xm1.nsg13_hv_nmos[fknee]
print nz_vgs nz_vds nz_vsb
print nz_sid nz_gm nz_fknee
noise v(out) vg lin 1 100e6 100e6 1
setplot noise1
let nz_freq = frequency
let nz_idid = onoise_n.xm1.nsg13_hv_nmos_idid^2
let nz_igig = onoise_n.xm1.nsg13_hv_nmos_igig^2
let nz_rgate = onoise_n.xm1.nsg13_hv_nmos_rgate^2
let nz_chan = nz_idid + nz_igig
let nz_total = onoise_spectrum^2
print nz_freq nz_idid nz_igig nz_chan nz_rgate nz_total
quit
.endc
.end
