*-------------------------------------------------------------------------------
* dalvcsel.spice   linear VCSEL driver, top level
*-------------------------------------------------------------------------------

.subckt dalvcsel vdd vss inp inn outp outn isink iref code4 code3 code2 code1 code0

* leaves
xcore  vdd vss inp inn outp outn vbn                      lld_core
xbias  vdd vss iref vbn vbd                               lld_bias
xdac   vdd vss isink vbd code4 code3 code2 code1 code0    lld_dac

* estimated wire loads
* The extracted core now holds the wiring of inp, inn, outp, outn and vbn.
* isink and vbd run between the DAC and the bias tree, which are not drawn,
* so their estimates stay.
xwsink isink vss cparasitic c=80f
xwvbd  vbd   vss cparasitic c=40f

.ends dalvcsel
