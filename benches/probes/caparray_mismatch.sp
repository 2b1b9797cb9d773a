* caparray_mismatch.sp -- C2/C1 ratio mismatch of the generated CFCS capacitor array
*
* DUT   : cfcs_caparray (build/spice/cfcs_caparray.spice, from `python3 -m gurpa build designs/stage1.toml`),
*         8 C1 + 8 C2 units of cap_cmim 7u x 7u per side.
* Model : cornerCAP.lib section cap_typ_mismatch -> capacitors_mod_mismatch.lib.
*         Each cap_cmim instance draws cap_carea_mm = agauss(1, 0.01, 1) and scales its C by
*         1 + (cap_carea_mm - 1)/sqrt(W*L/1 um2): 1 % / 7 = 0.143 % (1 sigma) per 7u x 7u unit.
* Corner: tt (cap_typ), 27 C.
* Method: AC at 1 MHz. TOPP and TOPN are held at 0 V; each bottom plate is driven with 1 V AC
*         through its own source. C = Im(I)/(2*pi*f) for each group, so one AC point gives
*         C1P, C2P, C1N, C2N. delta = C2/C1 - 1.
* Samples: 30. Sample k (k = 1..30) runs `setseed k` then `mc_source`. mc_source rebuilds
*         the circuit from ngspice's stored copy of this deck (the file is not read again)
*         and expands every subcircuit anew, so each instance draws its agauss values again
*         from the seeded generator. The first sample is drawn again at the end and must
*         repeat bit for bit.
* Residue error at Vin = +0.02 Vref, d = 1, Vref = 1 V: e = delta*(Vin - Vref) = -0.98 V*delta.
*         Limit |e| <= 0.5 mV (settle_mc: 0.025 % of 2 V).
*
* Run from a folder that holds this deck, cfcs_caparray.spice and the kit's .spiceinit
* (see Makefile, target caparray-mismatch).

.lib cornerCAP.lib cap_typ_mismatch
.include cfcs_caparray.spice

.temp 27

XDUT TOPP C1BP C2BP TOPN C1BN C2BN 0 cfcs_caparray
VTP  TOPP 0 dc 0
VTN  TOPN 0 dc 0
VC1P C1BP 0 dc 0 ac 1
VC2P C2BP 0 dc 0 ac 1
VC1N C1BN 0 dc 0 ac 1
VC2N C2BN 0 dc 0 ac 1

.control
set num_threads=1
set noaskquit
let nmc   = 30
let f     = 1e6
let elim  = 0.5e-3
let gainv = -0.98
let dp  = vector(30)*0
let dn  = vector(30)*0
let c1p = vector(30)*0
let c2p = vector(30)*0
let c1n = vector(30)*0
let c2n = vector(30)*0
let rep = 0
let k = 0
dowhile k < nmc
  let seed = k + 1
  setseed $&seed
  mc_source
  ac lin 1 $&f $&f
  let const.c1p[k] = -imag(i(vc1p))/(2*pi*f)
  let const.c2p[k] = -imag(i(vc2p))/(2*pi*f)
  let const.c1n[k] = -imag(i(vc1n))/(2*pi*f)
  let const.c2n[k] = -imag(i(vc2n))/(2*pi*f)
  destroy all
  let k = k + 1
end
setplot const
let dp = c2p/c1p - 1
let dn = c2n/c1n - 1
let ep = gainv*dp
let en = gainv*dn

* repeat check: seed 1 drawn again must give the same delta_P
setseed 1
mc_source
ac lin 1 $&f $&f
let const.rep = imag(i(vc2p))/imag(i(vc1p)) - 1
destroy all
setplot const
let rep_diff = rep - dp[0]

* statistics: stddev() is the sample standard deviation (n-1)
let mp = mean(dp)
let mn = mean(dn)
let sp = stddev(dp)
let sn = stddev(dn)
let shand = sqrt(2)*0.01/sqrt(8*49)
let np_over = mean(abs(ep) gt elim)*nmc
let nn_over = mean(abs(en) gt elim)*nmc
let ep_max = vecmax(abs(ep))
let en_max = vecmax(abs(en))
let c1p1 = c1p[0]
let c2p1 = c2p[0]

set numdgt=6
set width=132
echo
echo "caparray_mismatch: tt 27 C, cap_typ_mismatch, 30 samples, sample k uses setseed k"
echo "sample 1: C1P = $&c1p1 F, C2P = $&c2p1 F"
echo "repeat check (seed 1 drawn twice): delta_P(2nd) - delta_P(1st) = $&rep_diff"
echo "index i holds sample k = i+1 (seed k); e = -0.98 V * delta"
print dp dn ep en
echo
echo "mean(delta_P) = $&mp   std(delta_P) = $&sp"
echo "mean(delta_N) = $&mn   std(delta_N) = $&sn"
echo "hand sigma(delta) = sqrt(2)*1%/sqrt(8*49 um2) = $&shand"
echo "max |e_P| = $&ep_max V   max |e_N| = $&en_max V"
echo "samples with |e_P| > 0.5 mV: $&np_over of 30"
echo "samples with |e_N| > 0.5 mV: $&nn_over of 30"
.endc
.end
