* dalvcsel gm code bench: bias current, gm and Rout at one code
*-------------------------------------------------------------------------------
* gm_code.sp   operating point and AC, code set by the run
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=0 tanode=0 vpp=0 tsine=0 fin=100meg acmag=0 probe=0
.include benches/code_point.spice
.end
