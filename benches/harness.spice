*-------------------------------------------------------------------------------
* harness.spice   whole IP wired to the bench models
*-------------------------------------------------------------------------------
* The deck sets code, tvdd (vdd ramp, 0 for an operating-point start), tanode
* (anode ramp), vpp, tsine, fin, acmag and probe (AC test current into outp).
* vdd_start and anode_start delay the two rails for supply-sequencing runs.
* en follows vdd, and a bench that sets en_off drops it there until en_on.
.param vdd_start=0 anode_start=0 en_off=0 en_on=0

xdut   vdd 0 inp inn outp outn isink iref en code4 code3 code2 code1 code0 dalvcsel

xvdd   vdd 0 supply value={vdd} ramp={tvdd} start={vdd_start}
xref   vdd iref reference ramp={tvdd} start={vdd_start}
xen    en 0 enable_pin level={vdd} ramp={tvdd} start={vdd_start} off={en_off} on={en_on}
xsrc   inp inn 0 if_source vcm={vcm} vpp={vpp} freq={fin} delay={tsine} acmag={acmag}
xload  outp outn isink 0 vcsel_load vanode={vanode} ramp={tanode} start={anode_start}

* AC test current for the output resistance, with its own probe
itest  outn tp dc 0 ac {probe}
vtest  tp outp 0

* code pins step once vdd is up
xcode4 code4 0 code_pin level={vdd*(floor(code/16) - 2*floor(code/32))} at={vdd_start + tvdd}
xcode3 code3 0 code_pin level={vdd*(floor(code/8)  - 2*floor(code/16))} at={vdd_start + tvdd}
xcode2 code2 0 code_pin level={vdd*(floor(code/4)  - 2*floor(code/8))}  at={vdd_start + tvdd}
xcode1 code1 0 code_pin level={vdd*(floor(code/2)  - 2*floor(code/4))}  at={vdd_start + tvdd}
xcode0 code0 0 code_pin level={vdd*(code - 2*floor(code/2))}            at={vdd_start + tvdd}
