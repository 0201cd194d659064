* dalvcsel thd bench: distortion of the VCSEL current at 100 MHz, 100 mVpp
*-------------------------------------------------------------------------------
* thd.sp   transient from the operating point, code 21
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=0 tanode=0 vpp=0.1 tsine=0 fin=100meg acmag=0 probe=0

.control
set wr_singlescale
set wr_vecnames
save inp inn v.xload.xlaser.vjunction#branch

* 300 ns for the cathode network, then 10 periods at 5 ps
tran 5p 400n 0 5p
let vdiff = v(inp) - v(inn)
let ijunc = i(v.xload.xlaser.vjunction)
wrdata thd.data vdiff ijunc
.endc
.end
