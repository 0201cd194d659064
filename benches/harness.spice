*-------------------------------------------------------------------------------
* harness.spice   whole IP wired to the bench models
*-------------------------------------------------------------------------------

xdut   vdd 0 inp inn outp outn isink iref code4 code3 code2 code1 code0 dalvcsel

.include benches/fixture.spice
