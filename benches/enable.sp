* dalvcsel enable bench: power-down current, off time and return to bias
*-------------------------------------------------------------------------------
* enable.sp   power-up, en low at t_off, en high at t_on, code 21
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=1u tanode=10u vpp=0 tsine=0 fin=100meg acmag=0 probe=0

* en edges
* After the sink stops, the VCSEL keeps charging the cathode coupling
* capacitor with a current near 0.5 nC / t, which enters outn and leaves by
* vdd. The supply figure adds it back from the coupling probes, or the vdd
* current would read negative at cold corners, and pd_probe_ua prints it. The
* 2 ms off time keeps it near 0.3 uA in the window.
.param t_off=30u t_on=2.03m settle=100u window=500u
.param en_off={t_off} en_on={t_on}
.param tstop={t_on + settle + 10u}
.csparam t_off={t_off} t_on={t_on} settle={settle} window={window} tstop={tstop} half={vdd / 2}

* The step is left to the solver and capped at 2 us, so the plateaus take few
* points and every edge is resolved by the error control. A run takes 1 700
* to 2 200 points and about 10 s.
.tran 1u {tstop} 0 2u

.control
save en v.xvdd.vsupply#branch v.xload.vcouplep#branch v.xload.vcouplen#branch v.xload.xlaser.vjunction#branch
run
let points = length(time)
let ijunc = i(v.xload.xlaser.vjunction)
let ivdd = -i(v.xvdd.vsupply)
let iprobes = i(v.xload.vcouplep) + i(v.xload.vcouplen)

* edges of the pin
meas tran fall_at when v(en)=$&half fall=1 from=$&t_off
meas tran rise_at when v(en)=$&half rise=1 from=$&t_on

* settled bias before the edge
let before = t_off - 5u
meas tran i_settled avg ijunc from=$&before to=$&t_off

* supply current late in the off time
let window_start = t_on - window
meas tran supply avg ivdd from=$&window_start to=$&t_on
meas tran returned avg iprobes from=$&window_start to=$&t_on

* off time: last fall through 0.1 mA before en rises
meas tran off_at when ijunc=1e-4 fall=last from=$&t_off to=$&t_on

* return to bias
let settle_at = t_on + settle
meas tran i_peak max ijunc from=$&t_on to=$&tstop
meas tran i_low min ijunc from=$&settle_at to=$&tstop
meas tran i_high max ijunc from=$&settle_at to=$&tstop

let pd_current_ua = (supply - returned - 100e-6) * 1e6
let pd_probe_ua = returned * 1e6
let pd_off_time_us = (off_at - fall_at) * 1e6
let pd_on_peak_pct = i_peak / i_settled * 100
let pd_on_settle_pct = max(abs(i_high / i_settled - 1), abs(i_low / i_settled - 1)) * 100
let i_settled_ma = i_settled * 1e3
print pd_current_ua pd_probe_ua pd_off_time_us pd_on_peak_pct pd_on_settle_pct i_settled_ma points
.endc
.end
