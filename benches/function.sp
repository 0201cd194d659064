* dalvcsel function bench: whole IP from power-up, code 21, 100 MHz, 100 mVpp
*-------------------------------------------------------------------------------
* function.sp   sine starts 8 us after the anode ramp ends
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=1u tanode=10u vpp=0.1 tsine=18u fin=100meg acmag=0 probe=0

* ngspice keeps one maximum step for the whole run, so this unconnected 1.97 GHz
* sine on a capacitor holds the step near 17 ps once the IF sine starts. Its
* frequency and the 7 ns print step are no multiple of 100 MHz, because steps
* that land on whole periods see a constant sine and grow unchecked.
vpace  pace   0      sin(0 1 1.97g {tsine})
cpace  pace   paced  1p
rpace  paced  0      1k

.control
set wr_singlescale
set wr_vecnames
save inp inn v.xload.xlaser.vjunction#branch

tran 7n 18.4u
meas tran ipeak max i(v.xload.xlaser.vjunction) from=0 to=18u
let ipeak_ma = ipeak * 1e3
print ipeak_ma
let vdiff = v(inp) - v(inn)
let ijunc = i(v.xload.xlaser.vjunction)
wrdata function.data vdiff ijunc
.endc
.end
