* ac: open-loop dc gain and operating point of cfcs_opamp
.option gminsteps=0
* supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VCMI vcmi 0 1.4
VCMO vcmo 0 1.5
IB vdd ibias dc 10u
VPHI1 phi1 0 0
xdut vinp vinn voutp voutn voutp voutn vcmo ibias phi1 vdd vss cfcs_opamp
* dc loop about vcmi
EDM dm 0 voutp voutn 1
EIP vinp_dc vcmi dm 0 -0.5
EIN vinn_dc vcmi dm 0 0.5
* differential drive
VDIF dif 0 0
EDP vinp vinp_dc dif 0 0.5
EDN vinn vinn_dc dif 0 -0.5
* output common-mode sense
EOCM ocm 0 poly(2) voutp 0 voutn 0 0 0.5 0.5
ROCM ocm vcmo 1
.control
set num_threads=1
tf v(vinp,vinn) vdif
let ocm_err_v = @rocm[i]
let idd_ma = -1e3 * @vdd[i]
print ocm_err_v
print idd_ma
print transfer_function ocm_err_v idd_ma > op_out.txt
.endc
.end
