* hv_nmos_offset.sp -- input-pair offset of sg13_hv_nmos from the kit's mismatch model
*
* Model : cornerMOShv.lib section mos_tt_mismatch -> sg13g2_moshv_mismatch.lib (sigma values)
*         and sg13g2_moshv_mod_mismatch.lib (per-instance agauss draws). Per device:
*         delvto  sigma = 7 mV    / sqrt(W*L/1 um2)
*         factuo  sigma = 0.5 %   / sqrt(W*L/1 um2)
*         W, L    sigma = 3 nm each (not area scaled)
* Corner: tt, 27 C.
* DUT   : two pairs, instance form of the kit's xschem symbol (XM d g s b sg13_hv_nmos w l ng m).
*         Pair A: W/L = 10u/0.45u, ng = 1.  Pair B: W/L = 40u/1u, ng = 4 (10 um per finger,
*         the model's W range is 0.30 um to 10 um per finger).
* Bias  : VDS = 1 V from a source, VSB = 0 V. A behavioural servo sets each gate so that
*         ID = 100 uA: VG = 1.0 V + 1.5 V*tanh(kserv*(100 uA - ID)), kserv = 1e7 /A.
*         Vos = VG1 - VG2 of a pair at equal drain currents. The servo leaves ID1 - ID2
*         below 1 nA (printed as the worst |ID1 - ID2| per pair): under 1.4 uV of Vos at
*         gm = 0.72 mS (pair A) and 0.83 mS (pair B), tt 27 C, no mismatch draw.
* Samples: 30. Sample k (k = 1..30) runs `setseed k` then `mc_source`. mc_source rebuilds
*         the circuit from ngspice's stored copy of this deck (the file is not read again)
*         and expands every subcircuit anew, so each instance draws its agauss values again
*         from the seeded generator. The first sample is drawn again at the end and must
*         repeat bit for bit.
* Derived: A_VT(pair) = sigma(Vos)*sqrt(W*L), Pelgrom form sigma(dVT) = A_VT/sqrt(W*L).
*         Output error Vos/beta with beta = 0.45; limit 0.5 mV at 3 sigma:
*         |Vos| < 0.225 mV -> sigma(Vos) <= 75 uV -> W*L >= (A_VT/75 uV)^2 per device.
*
* Run from a folder that holds this deck and the kit's .spiceinit (see Makefile, target
* hv-nmos-offset).

.lib cornerMOShv.lib mos_tt_mismatch
.temp 27
.param idd = 100u
.param kserv = 1e7

* pair A: 10u/0.45u
XMA1 da1 ga1 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMA2 da2 ga2 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
VDA1 da1 0 dc 1
VDA2 da2 0 dc 1
BA1 ga1 0 V = 1.0 + 1.5*tanh(kserv*(idd + i(VDA1)))
BA2 ga2 0 V = 1.0 + 1.5*tanh(kserv*(idd + i(VDA2)))

* pair B: 40u/1u, 4 fingers
XMB1 db1 gb1 0 0 sg13_hv_nmos w=40u l=1u ng=4 m=1
XMB2 db2 gb2 0 0 sg13_hv_nmos w=40u l=1u ng=4 m=1
VDB1 db1 0 dc 1
VDB2 db2 0 dc 1
BB1 gb1 0 V = 1.0 + 1.5*tanh(kserv*(idd + i(VDB1)))
BB2 gb2 0 V = 1.0 + 1.5*tanh(kserv*(idd + i(VDB2)))

.control
set num_threads=1
set noaskquit
let nmc  = 30
let vosa = vector(30)*0
let vosb = vector(30)*0
let dvta = vector(30)*0
let dvtb = vector(30)*0
let dia  = vector(30)*0
let dib  = vector(30)*0
let vga  = vector(30)*0
let vgb  = vector(30)*0
let rep  = 0
let k = 0
dowhile k < nmc
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let const.vosa[k] = v(ga1) - v(ga2)
  let const.vosb[k] = v(gb1) - v(gb2)
  let const.dia[k]  = i(vda1) - i(vda2)
  let const.dib[k]  = i(vdb1) - i(vdb2)
  let const.vga[k]  = v(ga1)
  let const.vgb[k]  = v(gb1)
  let const.dvta[k] = @n.xma1.nsg13_hv_nmos[delvto] - @n.xma2.nsg13_hv_nmos[delvto]
  let const.dvtb[k] = @n.xmb1.nsg13_hv_nmos[delvto] - @n.xmb2.nsg13_hv_nmos[delvto]
  destroy all
  let k = k + 1
end

* repeat check: seed 1 drawn again must give the same Vos of pair A
setseed 1
mc_source
op
let const.rep = v(ga1) - v(ga2)
destroy all
setplot const
let rep_diff = rep - vosa[0]

* statistics: stddev() is the sample standard deviation (n-1)
let wla = 10*0.45
let wlb = 40*1
let ma  = mean(vosa)
let mb  = mean(vosb)
let sa  = stddev(vosa)
let sb  = stddev(vosb)
let sdta = stddev(dvta)
let sdtb = stddev(dvtb)
let avta = sa*sqrt(wla)
let avtb = sb*sqrt(wlb)
let avtda = sdta*sqrt(wla)
let avtdb = sdtb*sqrt(wlb)
let dima = vecmax(abs(dia))
let dimb = vecmax(abs(dib))
let vosmax_a = vecmax(abs(vosa))
let vosmax_b = vecmax(abs(vosb))
let vga1 = vga[0]
let vgb1 = vgb[0]
* target: 3*sigma(Vos)/beta <= 0.5 mV
let beta   = 0.45
let stgt   = 0.5e-3*beta/3
let wlreq_a = (avta/stgt)^2
let wlreq_b = (avtb/stgt)^2
let wlreq_d = (7e-3*sqrt(2)/stgt)^2
let nout_a = mean(abs(vosa/beta) gt 0.5e-3)*nmc
let nout_b = mean(abs(vosb/beta) gt 0.5e-3)*nmc

set numdgt=6
set width=132
echo
echo "hv_nmos_offset: tt 27 C, mos_tt_mismatch, 30 samples, sample k uses setseed k"
echo "ID = 100 uA, VDS = 1 V, VSB = 0 V; sample 1: VGS(A) = $&vga1 V, VGS(B) = $&vgb1 V"
echo "worst |ID1 - ID2| over all samples: A $&dima A, B $&dimb A"
echo "repeat check (seed 1 drawn twice): Vos_A(2nd) - Vos_A(1st) = $&rep_diff V"
echo "index i holds sample k = i+1 (seed k); vos = VG1 - VG2 [V], dvt = delvto1 - delvto2 [V]"
print vosa dvta vosb dvtb
echo
echo "pair A 10u/0.45u: mean(Vos) = $&ma V  sigma(Vos) = $&sa V  sigma(d delvto) = $&sdta V"
echo "pair B 40u/1u   : mean(Vos) = $&mb V  sigma(Vos) = $&sb V  sigma(d delvto) = $&sdtb V"
echo "A_VT = sigma(Vos)*sqrt(WL): A $&avta V*um, B $&avtb V*um"
echo "A_VT from delvto draws only: A $&avtda V*um, B $&avtdb V*um (kit: 7 mV*um*sqrt(2) = 9.90 mV*um)"
echo "max |Vos|: A $&vosmax_a V, B $&vosmax_b V"
echo "samples with |Vos|/0.45 > 0.5 mV: A $&nout_a of 30, B $&nout_b of 30"
echo "target sigma(Vos) for 3 sigma |Vos|/0.45 < 0.5 mV: $&stgt V"
echo "W*L per device for target: at A_VT(A) $&wlreq_a um2, at A_VT(B) $&wlreq_b um2, at kit delvto only $&wlreq_d um2"
.endc
.end
