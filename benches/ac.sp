* ac: open-loop differential gain of cfcs_opamp, its inputs held at VCMI by a low-passed loop from the outputs
* gmin stepping is skipped: on the extracted cell it fails at every corner and leaves ngspice's transient fallback,
* which is slow and can stop short of the operating point, to find it; source stepping comes first.
.option gminsteps=0
* supplies and levels
VDD vdd 0 {vdd}
VSS vss 0 0
VCMI vcmi 0 1.4
VCMO vcmo 0 1.5
IB vdd ibias dc 10u
VPHI1 phi1 0 0
xdut vinp vinn voutp voutn voutp voutn vcmo ibias phi1 vdd vss cfcs_opamp
* dc loop about vcmi
EDM dm 0 voutp voutn 1
LDM dm dml 1e9
RDM dml 0 1
EIP vinp_dc vcmi dml 0 -0.5
EIN vinn_dc vcmi dml 0 0.5
* differential drive
VACP vinp vinp_dc dc 0 ac 0.5
VACN vinn vinn_dc dc 0 ac -0.5
.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
ac dec 10 0.1 10G
let adm = v(voutp,voutn)/v(vinp,vinn)
let adb = db(adm)
meas ac dc_gain_db find adb at=0.1
wrdata ac_out.txt v(voutp,voutn)/v(vinp,vinn)
.endc
.end
