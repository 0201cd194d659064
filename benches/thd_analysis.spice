*-------------------------------------------------------------------------------
* thd_analysis.spice   transient of the thd benches, 10 periods at 5 ps
*-------------------------------------------------------------------------------
* The window holds 10 periods of any fin from 100 MHz up.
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
