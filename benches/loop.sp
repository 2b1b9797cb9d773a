* loop: loop gain of the amplifying phase, differential and common mode
.option gminsteps=0
* the summing nodes close their dc loop through 1 tohm only: start the operating point at the common modes
.nodeset v(op_p)=1.5 v(op_n)=1.5 v(ld_p)=1.5 v(ld_n)=1.5 v(topp)=1.4 v(topn)=1.4
* supplies and levels
VDD vdd 0 {vdd}
VSS vss 0 0
VCMI vcmi 0 1.4
VCMO vcmo 0 1.5
VREFP vrefp 0 2.0
VREFN vrefn 0 1.0
IB vdd ibias dc 10u
VPHI1 phi1 0 0
* opamp and array
xop topn topp op_p op_n ld_p ld_n vcmo ibias phi1 vdd vss cfcs_opamp
xarr topp c1bp c2bp topn c1bn c2bn vss cfcs_caparray
* phi2 feedback gates
xsfbn_p c1bp vdd ld_p vss sg13_hv_nmos w=71.7u l=0.45u ng=15 m=1
xsfbp_p c1bp vss ld_p vdd sg13_hv_pmos w=179.28u l=0.4u ng=36 m=1
xsfbn_n c1bn vdd ld_n vss sg13_hv_nmos w=71.7u l=0.45u ng=15 m=1
xsfbp_n c1bn vss ld_n vdd sg13_hv_pmos w=179.28u l=0.4u ng=36 m=1
* phi2 reference switches, d = 1
xsrfp_p c2bp vss vrefp vdd sg13_hv_pmos w=167.62u l=0.4u ng=34 m=1
xsrfn_n c2bn vdd vrefn vss sg13_hv_nmos w=43.65u l=0.45u ng=9 m=1
* next stage sampling capacitance
xcnx_p vcmi ld_p cap_cmim w=26.16u l=26.16u
xcnx_n vcmi ld_n cap_cmim w=26.16u l=26.16u
* summing node dc paths
RGP topp vcmi 1e9
RGN topn vcmi 1e9
RFP ld_p topp 1e12
RFN ld_n topn 1e12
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
