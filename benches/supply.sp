* supply: average vdd current of cfcs_stage1 over two conversions after the first
* supplies and levels
VDD vdd 0 {vdd}
VSS vss 0 0
VCMI vcmi 0 1.4
VCMO vcmo 0 1.5
VREFP vrefp 0 2.0
VREFN vrefn 0 1.0
IB vdd ibias dc 10u
* conversions: vin +0.98, -0.98, +0.98 vref with d = 1, 0, 1 and s = 0, 1, 0
VSP vsp 0 pwl(0n 1.99 39.25n 1.99 39.35n 1.01 79.25n 1.01 79.35n 1.99)
VSN vsn 0 pwl(0n 1.01 39.25n 1.01 39.35n 1.99 79.25n 1.99 79.35n 1.01)
VD d 0 pwl(0n {vdd} 42n {vdd} 42.1n 0 82n 0 82.1n {vdd})
VS s 0 pwl(0n 0 42n 0 42.1n {vdd} 82n {vdd} 82.1n 0)
* clocks
VPHI1E phi1e 0 pwl(0n {vdd} 18n {vdd} 18.1n 0 40n 0 40.1n {vdd} 58n {vdd} 58.1n 0 80n 0 80.1n {vdd} 98n {vdd} 98.1n 0)
VPHI1 phi1 0 pwl(0n {vdd} 18.5n {vdd} 18.6n 0 40n 0 40.1n {vdd} 58.5n {vdd} 58.6n 0 80n 0 80.1n {vdd} 98.5n {vdd} 98.6n 0)
VPHI2 phi2 0 pwl(0n 0 20n 0 20.1n {vdd} 38.5n {vdd} 38.6n 0 60n 0 60.1n {vdd} 78.5n {vdd} 78.6n 0 100n 0 100.1n {vdd} 118.5n {vdd} 118.6n 0)
xdut vsp vsn voutp voutn vrefp vrefn vcmi vcmo d s phi1 phi1e phi2 ibias vdd vss cfcs_stage1
* next stage's clocks, 0 to 1
VKN1E kn1e 0 pwl(0n 0 20n 0 20.1n 1 38n 1 38.1n 0 60n 0 60.1n 1 78n 1 78.1n 0 100n 0 100.1n 1 118n 1 118.1n 0)
VKN1 kn1 0 pwl(0n 0 20n 0 20.1n 1 38.5n 1 38.6n 0 60n 0 60.1n 1 78.5n 1 78.6n 0 100n 0 100.1n 1 118.5n 1 118.6n 0)
VKN2 kn2 0 pwl(0n 1 18.5n 1 18.6n 0 40n 0 40.1n 1 58.5n 1 58.6n 0 80n 0 80.1n 1 98.5n 1 98.6n 0)
* next stage's sampling network at tt
BBP voutp nbp I = V(voutp,nbp)*(V(kn1)*7.5e-3+1e-12)
BBN voutn nbn I = V(voutn,nbn)*(V(kn1)*7.5e-3+1e-12)
CNP nbp ntp 1.03p
CNN nbn ntn 1.03p
CQP ntp 0 32f
CQN ntn 0 32f
BUP ntp vcmi I = V(ntp,vcmi)*(V(kn1e)*1.03e-3+1e-12)
BUN ntn vcmi I = V(ntn,vcmi)*(V(kn1e)*1.03e-3+1e-12)
BHP nbp vcmo I = V(nbp,vcmo)*(V(kn2)*1e3+1e-12)
BHN nbn vcmo I = V(nbn,vcmo)*(V(kn2)*1e3+1e-12)
BGP ntp vcmi I = V(ntp,vcmi)*(V(kn2)*1e3+1e-12)
BGN ntn vcmi I = V(ntn,vcmi)*(V(kn2)*1e3+1e-12)
.control
set num_threads=1
tran 10p 120n 0 200p
meas tran idd_avg avg i(vdd) from=40n to=120n
let idd_ma = -1e3 * idd_avg
print idd_ma
.endc
.end
