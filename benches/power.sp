* dalvcsel power bench: core power from power-up, read settled
*-------------------------------------------------------------------------------
* power.sp   vdd up in 1 us, anode rail over 10 us, code 21
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=1u tanode=10u vpp=0 tsine=0 fin=100meg acmag=0 probe=0

.control
save vdd v.xvdd.vsupply#branch v.xload.vcouplep#branch v.xload.vcouplen#branch

* Power is read 8 us after the anode ramp ends, because until then the
* coupling capacitors carry part of the stage 2 current.
tran 10n 20u
let pvdd = -v(vdd) * i(v.xvdd.vsupply)
meas tran pcore avg pvdd from=18u to=20u
meas tran iprobep avg i(v.xload.vcouplep) from=18u to=20u
meas tran iproben avg i(v.xload.vcouplen) from=18u to=20u
let core_mw = pcore * 1e3
let probe_avg_ua = max(abs(iprobep), abs(iproben)) * 1e6
print core_mw probe_avg_ua
.endc
.end
