* dalvcsel thd bench: distortion of the VCSEL current at 100 MHz, 100 mVpp
*-------------------------------------------------------------------------------
* thd.sp   transient from the operating point, code 21
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=0 tanode=0 vpp=0.1 tsine=0 fin=100meg acmag=0 probe=0
.include benches/thd_analysis.spice
.end
