* dalvcsel dac bench: every code of lld_dac alone, operating points
*-------------------------------------------------------------------------------
* dac.sp   lld_dac, 100 uA from vbd, isink at 1.0 V, en high
*-------------------------------------------------------------------------------
.include benches/models.spice

xdac   vdd 0 isink vbd vdd code4 code3 code2 code1 code0 lld_dac
vvdd   vdd 0 dc {vdd}
ivbd   vbd 0 dc 100u
vsink  isink 0 dc 1.0

* The code pins follow one swept source, so a single DC sweep visits every
* code and each point starts from the one before it.
vcode  code 0 dc 0
bcode4 code4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode3 code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bcode2 code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bcode1 code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))

.control
set wr_vecnames
set wr_singlescale
set numdgt=10
* 1 pS from every node to ground. The soft-start rppd of each group is drawn
* in ten segments, and the resistor model pinches a segment to no conductance
* when a Newton step overshoots a head of a chain that carries no current, so
* the sweep read those heads as singular and fell back to a transient
* operating point in 3 of 8 samples at slow_cold. The shunt moves no code
* current by more than 1 nA.
option rshunt=1e12
save vsink#branch
dc vcode 0 31 1
let isink_ma = -i(vsink) * 1e3
wrdata dac.data isink_ma
.endc
.end
