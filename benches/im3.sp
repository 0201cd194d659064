* dalvcsel im3 bench: two tones at 195 and 205 MHz, 50 mVpp each
*-------------------------------------------------------------------------------
* im3.sp   transient from the operating point, code 21
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=0 tanode=0 vpp=0.05 tsine=0 fin=195meg acmag=0 probe=0
.param vpp2=0.05 fin2=205meg
.include benches/two_tone.spice
.end
