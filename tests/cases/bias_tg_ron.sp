* bias_tg_ron: on-resistance of the two devices of a PHI2 transmission gate, each alone as the tables read it
* mos_ss, 125 C, VDD 3.0 V (the corner ss_hot): source at vch, drain 0.2 V away (the chord), NMOS gate at VDD and
* body at 0 V, PMOS gate at 0 V and body at VDD. Widths and fingers from the .param line; ron_n = 0.2 V / I_n,
* ron_p = 0.2 V / I_p.
.param wn=71.7 nfn=15 wp=179.28 nfp=36 vdd=3.0 vch=1.5
.lib cornerMOShv.lib mos_ss
.temp 125
XMN dn g sn 0 sg13_hv_nmos w={wn*1e-6} l=0.45u ng={nfn} m=1
XMP dp 0 sp vdd sg13_hv_pmos w={wp*1e-6} l=0.4u ng={nfp} m=1
VDD vdd 0 dc {vdd}
VG g 0 dc {vdd}
VSN sn 0 dc {vch}
VDN dn 0 dc {vch + 0.2}
VSP sp 0 dc {vch}
VDP dp 0 dc {vch - 0.2}
.control
set num_threads=1
set noaskquit
set numdgt=8
op
let ron_n = 0.2 / abs(i(vdn))
let ron_p = 0.2 / abs(i(vdp))
print ron_n ron_p
quit
.endc
.end
