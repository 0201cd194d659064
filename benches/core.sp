* dalvcsel core bench: transconductance and bandwidth of lld_core alone
*-------------------------------------------------------------------------------
* core.sp   core into the VCSEL load, 6 mA bias, vbn from a 100 uA diode
*-------------------------------------------------------------------------------
.include benches/models.spice

xcore  vdd 0 inp inn outp outn vbn lld_core
vvdd   vdd 0 dc {vdd}

* bias diode, one tail unit fed 100 uA
iref   vdd vbn dc 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1

xsrc   inp inn 0 if_source vcm={vcm} acmag=1
xload  outp outn isink 0 vcsel_load vanode={vanode} ramp=0
isink  isink 0 dc 6m

.control
ac dec 40 10meg 5g
let vdiff = v(inp) - v(inn)
let gm_s = abs(i(v.xload.xlaser.vjunction) / vdiff)
meas ac gm_at find gm_s at=100e6
let gm_ms = gm_at * 1e3

* -3 dB below the 100 MHz value
let gm_corner = gm_at / sqrt(2)
meas ac f3db_hz when gm_s=gm_corner fall=1
let f3db_mhz = f3db_hz / 1e6
print gm_ms f3db_mhz
.endc
.end
