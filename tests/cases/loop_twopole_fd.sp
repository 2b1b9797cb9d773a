* loop_twopole_fd: fully differential two-pole loop of ideal elements (VCCS, R, C; no kit model)
* The probes sit between the "opamp" outputs op_p, op_n and the load side ld_p, ld_n, as in benches/loop.sp, and
* the control block is the bench's, line for line.
*
* Half circuit, differential mode (ld_n = -ld_p):
*   feedback   gfb: 1 mS from ld into rb = 40 ohm        beta = 1m * 40 = 0.04
*   stage 1    g1: gm1/2 = 0.5 mS on (fp - fn) into x1  r1 = 100 k, c1 = 1.6 p
*   stage 2    g2: gm2 = 10 mS from x1, out of op       r2 = 1 k
*   op and ld  c2 = 0.2 p at op, cl = 0.4 p at ld, cx = 0.5 p from ld_p to ld_n (2 cx = 1.0 p per side)
*   The common-mode sense (cms) reads (ld_p + ld_n)/2 = 0 and carries nothing.
*   A0 = gm1 r1 gm2 r2 = 100 * 10 = 1000;  T0 = A0 beta = 40
*   f1 = 1/(2 pi r1 c1) = 1/(2 pi 100k 1.6p) = 994.7184 kHz
*   f2 = 1/(2 pi r2 (c2 + cl + 2 cx)) = 1/(2 pi 1k 1.6p) = 99.4718 MHz
*
* Half circuit, common mode (ld_n = ld_p):
*   stage 1 rejects the common mode (x1 carries nothing); cx carries no current.
*   sense      gcs: 0.5 mS from each ld into cms        rcm = 10 k, ccm = 16 p: gain 1m * 10k = 10
*   return     gcm: 40 mS from cms, out of each op      r2 = 1 k: gain 40m * 1k = 40
*   T0 = 10 * 40 = 400
*   f1 = 1/(2 pi rcm ccm) = 1/(2 pi 10k 16p) = 994.7184 kHz
*   f2 = 1/(2 pi r2 (c2 + cl)) = 1/(2 pi 1k 0.6p) = 265.2582 MHz
*
* Both loops are unilateral (no reverse transmission), so the probe's T = y12/(y11 + y22) is the two-pole
* T(jf) = T0 / ((1 + jf/f1) (1 + jf/f2)). |T| = 1 at u = f^2 with
*   (1 + u/f1^2) (1 + u/f2^2) = T0^2
*   u = [-(f1^2 + f2^2) + sqrt((f1^2 + f2^2)^2 + 4 f1^2 f2^2 (T0^2 - 1))] / 2
*   pm = 180 - atan(fc/f1) - atan(fc/f2)
* differential: f1^2 + f2^2 = 9.895636e15 Hz^2, 4 f1^2 f2^2 (T0^2 - 1) = 6.261942e31 Hz^4
*   fc = 37.2486 MHz, pm = 180 - 88.4703 - 20.5291 = 71.0006 deg
* common mode:  f1^2 + f2^2 = 7.036292e16 Hz^2, 4 f1^2 f2^2 (T0^2 - 1) = 4.455694e34 Hz^4
*   fc = 275.8086 MHz, pm = 180 - 89.7934 - 46.1171 = 44.0896 deg
* The two margins differ by 26.9 deg. One probe alone (P side driven, N side shorted) sees both modes at once and
* gives neither figure: 104.10 deg at 64.58 MHz (ngspice-45; tests/test_loop_post.py).

* feedback network, beta = 0.04
gfbp 0 fp ld_p 0 1m
rbp fp 0 40
gfbn 0 fn ld_n 0 1m
rbn fn 0 40

* stage 1: differential transconductance, pole at x1
g1p 0 x1p fp fn 0.5m
g1n 0 x1n fn fp 0.5m
r1p x1p 0 100k
c1p x1p 0 1.6p
r1n x1n 0 100k
c1n x1n 0 1.6p

* stage 2: inverting, pole at op with the load
g2p op_p 0 x1p 0 10m
g2n op_n 0 x1n 0 10m
r2p op_p 0 1k
c2p op_p 0 0.2p
r2n op_n 0 1k
c2n op_n 0 0.2p

* load side: next stage's load to ground, and a capacitor between the outputs (differential mode only)
clp ld_p 0 0.4p
cln ld_n 0 0.4p
cx ld_p ld_n 0.5p

* common-mode feedback: sense on the load side, return into both outputs
gcsp 0 cms ld_p 0 0.5m
gcsn 0 cms ld_n 0 0.5m
rcm cms 0 10k
ccm cms 0 16p
gcmp op_p 0 cms 0 40m
gcmn op_n 0 cms 0 40m

* probes
vprb_p op_p ld_p dc 0 ac 0
vprb_n op_n ld_n dc 0 ac 0
iprb_p 0 ld_p dc 0 ac 0
iprb_n 0 ld_n dc 0 ac 0

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
* differential mode, voltage injection: +1 V in vprb_p, -1 V in vprb_n
alter @vprb_p[acmag]=1
alter @vprb_n[acmag]=-1
alter @iprb_p[acmag]=0
alter @iprb_n[acmag]=0
ac dec 20 1e3 1e11
wrdata loop_dm_v.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
* differential mode, current injection: +1 A into ld_p, -1 A into ld_n
alter @vprb_p[acmag]=0
alter @vprb_n[acmag]=0
alter @iprb_p[acmag]=1
alter @iprb_n[acmag]=-1
ac dec 20 1e3 1e11
wrdata loop_dm_i.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
* common mode, voltage injection: +1 V in both
alter @vprb_p[acmag]=1
alter @vprb_n[acmag]=1
alter @iprb_p[acmag]=0
alter @iprb_n[acmag]=0
ac dec 20 1e3 1e11
wrdata loop_cm_v.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
* common mode, current injection: +1 A into both
alter @vprb_p[acmag]=0
alter @vprb_n[acmag]=0
alter @iprb_p[acmag]=1
alter @iprb_n[acmag]=1
ac dec 20 1e3 1e11
wrdata loop_cm_i.txt v(op_p) v(op_n) v(ld_p) v(ld_n) i(vprb_p) i(vprb_n)
.endc
.end
