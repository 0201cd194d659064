*-------------------------------------------------------------------------------
* dalvcsel.spice   linear VCSEL driver, top level
*-------------------------------------------------------------------------------

.subckt dalvcsel vdd vss inp inn outp outn isink iref en code4 code3 code2 code1 code0

* leaves
xcore  vdd vss inp inn outp outn vbn                      lld_core
xbias  vdd vss iref vbn vbd en                            lld_bias
xdac   vdd vss isink vbd en code4 code3 code2 code1 code0 lld_dac

* estimated wire loads
* The extracted core holds the wiring of inp, inn, outp and outn. vbn, vbd
* and isink run between blocks that are not drawn together, so their
* estimates stay.
xwsink isink vss cparasitic c=80f
xwvbn  vbn   vss cparasitic c=40f
xwvbd  vbd   vss cparasitic c=40f

.ends dalvcsel
