* loop: loop gain of the amplifying phase, differential and common mode (issue 8; architecture, section 9, bench
* loop; design review R6). Extracted cfcs_opamp and cfcs_caparray; the PHI2 switches of the stage in the deck at
* GURPA's sizes ([switches] of designs/stage1.toml), gates on: the feedback gate (s_fb) joins C1's bottom plate to
* the output, the reference gate (s_ref) joins C2's bottom plate to VREFP (side P) and VREFN (side N): d = 1, s = 1.
* The summing nodes TOPP and TOPN drive VINN and VINP. Load of each output: C1 through its gate, the next stage's
* sampling capacitance (C1 + C2 of stage 2 = next_scale x Cs = 1030.6 fF, one cap_cmim of 26.16 um) and the opamp's
* own.
* DC: 1 Gohm from each summing node to VCMI and 1 Tohm from each output to its summing node set the operating point
* (DC loop gain A/1000; summing nodes within VCMI + (VCMO - VCMI)/1000). With the array they put a zero at 0 Hz and a
* pole near 80 Hz into the loop gain; the sweep starts at 1 kHz, where they lead by 4.6 deg and the opamp's first
* pole (5.4 kHz at tt, docs/opamp-stage1.md) lags by 10.5 deg: the loop gain starts within 45 deg of positive real,
* as gurpa/measure/loop_post.py asks.
* Probes: a voltage source and a current source at each opamp output (op_p, op_n -> ld_p, ld_n), driven in
* antiphase (differential loop) and in phase (common-mode loop); gurpa/measure/loop_post.py forms the loop gains.
* tests/test_benches.py holds the sizes and levels of this deck to designs/stage1.toml and specs/stage1.toml.
VDD vdd 0 {vdd}
VSS vss 0 0
VCMI vcmi 0 1.4
VCMO vcmo 0 1.5
VREFP vrefp 0 2.0
VREFN vrefn 0 1.0
IB vdd ibias dc 10u
VPHI1 phi1 0 0
xop topn topp op_p op_n ld_p ld_n vcmo ibias phi1 vdd vss cfcs_opamp
xarr topp c1bp c2bp topn c1bn c2bn vss cfcs_caparray
* PHI2 feedback gates: C1 bottom plates to the outputs
xsfbn_p c1bp vdd ld_p vss sg13_hv_nmos w=71.7u l=0.45u ng=15 m=1
xsfbp_p c1bp vss ld_p vdd sg13_hv_pmos w=179.28u l=0.4u ng=36 m=1
xsfbn_n c1bn vdd ld_n vss sg13_hv_nmos w=71.7u l=0.45u ng=15 m=1
xsfbp_n c1bn vss ld_n vdd sg13_hv_pmos w=179.28u l=0.4u ng=36 m=1
* PHI2 reference gates: C2 bottom plates to VREFP (side P) and VREFN (side N)
xsrfn_p c2bp vdd vrefp vss sg13_hv_nmos w=44.46u l=0.45u ng=9 m=1
xsrfp_p c2bp vss vrefp vdd sg13_hv_pmos w=155.52u l=0.4u ng=32 m=1
xsrfn_n c2bn vdd vrefn vss sg13_hv_nmos w=44.46u l=0.45u ng=9 m=1
xsrfp_n c2bn vss vrefn vdd sg13_hv_pmos w=155.52u l=0.4u ng=32 m=1
* the next stage's sampling capacitance on each output
xcnx_p vcmi ld_p cap_cmim w=26.16u l=26.16u
xcnx_n vcmi ld_n cap_cmim w=26.16u l=26.16u
* DC operating point
RGP topp vcmi 1e9
RGN topn vcmi 1e9
RFP ld_p topp 1e12
RFN ld_n topn 1e12
* probes (gurpa/measure/loop_post.py): the sense ports of the output CMFB sit on the load side, so that the probes
* cut the common-mode loop as well as the differential one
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
