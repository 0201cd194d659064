* dalvcsel codes bench: VCSEL bias current at every code, operating points
*-------------------------------------------------------------------------------
* codes.sp   whole IP, no RF input, code pins swept 0 to 31
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice

xdut    vdd 0 inp inn outp outn isink iref vdd code4 code3 code2 code1 code0 dalvcsel
xsupply vdd 0 supply value={vdd}
xref    vdd iref reference
xsource inp inn 0 if_source vcm={vcm}
xload   outp outn isink 0 vcsel_load vanode={vanode} ramp=0

* The code pins follow one swept source, so a single DC sweep visits every
* code and each point starts from the one before it.
vcode   code 0 dc 0
bcode4  code4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode3  code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bcode2  code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bcode1  code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bcode0  code0 0 v = {vdd} * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))

* The VCSEL in series with the sink is hard for Newton from zero, so the
* first point starts from the trim bench's values.
.nodeset v(xload.anode)=3.3 v(xload.cathode)=1.4 v(isink)=1.4 v(outp)=1.0 v(outn)=1.0

.control
set numdgt=10
option itl2=200
save v.xload.xlaser.vjunction#branch
dc vcode 0 31 1
let ijunc = i(v.xload.xlaser.vjunction)
let steps = ijunc[1,31] - ijunc[0,30]
let i_code0_ma = ijunc[0] * 1e3
let i_code31_ma = ijunc[31] * 1e3
let step_min_ma = vecmin(steps) * 1e3
let step_max_ma = vecmax(steps) * 1e3
let points = length(ijunc)
print i_code0_ma i_code31_ma step_min_ma step_max_ma points
.endc
.end
