* dalvcsel sequencing bench: peak device voltages and VCSEL current at power-up
*-------------------------------------------------------------------------------
* sequencing.sp   one supply order and one anode ramp, code 21
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=1u tanode=10u vpp=0 tsine=0 fin=100meg acmag=0 probe=0

* supply order
.param anode_first=0 settle=20u tail=30u
.param vdd_start={anode_first > 0.5 ? tanode + settle : 0}
.param anode_start={anode_first > 0.5 ? 0 : tvdd + settle}
.param tstop={max(vdd_start + tvdd, anode_start + tanode) + tail}

* The 10 ns print step also caps the time step, which keeps the 25 MHz
* cathode resonance resolved while the solver picks shorter steps at edges.
.tran 10n {tstop}

.control
set wr_singlescale
set wr_vecnames
save vdd outp outn isink v.xload.xlaser.vjunction#branch
+ xdut.vbn xdut.xcore.o1p xdut.xcore.o1n xdut.xcore.s2p xdut.xcore.s2n xdut.xcore.t2
+ xdut.xdac.replica_top xdut.xdac.replica_hv xdut.xdac.hv_source
+ xdut.xdac.level_hv
run

let ijunc = i(v.xload.xlaser.vjunction)
let vbn = v(xdut.vbn)
let o1p = v(xdut.xcore.o1p)
let o1n = v(xdut.xcore.o1n)
let s2p = v(xdut.xcore.s2p)
let s2n = v(xdut.xcore.s2n)
let t2 = v(xdut.xcore.t2)
let replica_top = v(xdut.xdac.replica_top)
let replica_hv = v(xdut.xdac.replica_hv)
let hv_source = v(xdut.xdac.hv_source)
let level_hv = v(xdut.xdac.level_hv)
wrdata sequencing.data ijunc vdd outp outn isink vbn o1p o1n s2p s2n t2
+ replica_top replica_hv hv_source level_hv
.endc
.end
