* dalvcsel glitch bench: VCSEL current at the code steps 15-16-15 and 23-24-23
*-------------------------------------------------------------------------------
* glitch.sp   from the operating point at code 15, no RF input
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice

* code sequence
* Code 15 holds until 10 us, 16 until 20 us, 15 until 30 us, 23 until 40 us,
* 24 until 50 us and 23 until 60 us. Each step is read against the currents
* settled over the last microsecond before it and before the next one.
.param code0=15 code1=16 code2=15 code3=23 code4=24 code5=23
.param t1=10u t2=20u t3=30u t4=40u t5=50u tstop=60u
.func bit(c, weight) {floor(c / weight) - 2 * floor(c / (2 * weight))}

xdut   vdd 0 inp inn outp outn isink iref en code4 code3 code2 code1 code0 dalvcsel
xvdd   vdd 0 supply value={vdd}
xref   vdd iref reference
xen    en 0 enable_pin level={vdd}
xsrc   inp inn 0 if_source vcm={vcm} vpp=0
xload  outp outn isink 0 vcsel_load vanode={vanode} ramp=0

xcode4 code4 0 code_pin_steps t1={t1} t2={t2} t3={t3} t4={t4} t5={t5}
+ level0={vdd*bit(code0, 16)} level1={vdd*bit(code1, 16)} level2={vdd*bit(code2, 16)}
+ level3={vdd*bit(code3, 16)} level4={vdd*bit(code4, 16)} level5={vdd*bit(code5, 16)}
xcode3 code3 0 code_pin_steps t1={t1} t2={t2} t3={t3} t4={t4} t5={t5}
+ level0={vdd*bit(code0, 8)} level1={vdd*bit(code1, 8)} level2={vdd*bit(code2, 8)}
+ level3={vdd*bit(code3, 8)} level4={vdd*bit(code4, 8)} level5={vdd*bit(code5, 8)}
xcode2 code2 0 code_pin_steps t1={t1} t2={t2} t3={t3} t4={t4} t5={t5}
+ level0={vdd*bit(code0, 4)} level1={vdd*bit(code1, 4)} level2={vdd*bit(code2, 4)}
+ level3={vdd*bit(code3, 4)} level4={vdd*bit(code4, 4)} level5={vdd*bit(code5, 4)}
xcode1 code1 0 code_pin_steps t1={t1} t2={t2} t3={t3} t4={t4} t5={t5}
+ level0={vdd*bit(code0, 2)} level1={vdd*bit(code1, 2)} level2={vdd*bit(code2, 2)}
+ level3={vdd*bit(code3, 2)} level4={vdd*bit(code4, 2)} level5={vdd*bit(code5, 2)}
xcode0 code0 0 code_pin_steps t1={t1} t2={t2} t3={t3} t4={t4} t5={t5}
+ level0={vdd*bit(code0, 1)} level1={vdd*bit(code1, 1)} level2={vdd*bit(code2, 1)}
+ level3={vdd*bit(code3, 1)} level4={vdd*bit(code4, 1)} level5={vdd*bit(code5, 1)}

* The step is left to the solver and capped at 50 ns, under a tenth of the
* soft-start edges.
.tran 10n {tstop} 0 50n

.control
set wr_singlescale
set wr_vecnames
save v.xload.xlaser.vjunction#branch
run
let ijunc = i(v.xload.xlaser.vjunction)
wrdata glitch.data ijunc
let points = length(time)
print points
.endc
.end
