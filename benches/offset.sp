* dalvcsel offset bench: differential output offset at the operating point
*-------------------------------------------------------------------------------
* offset.sp   one mismatch sample a run
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=0 tanode=0 vpp=0 tsine=0 fin=100meg acmag=0 probe=0

.control
op
let offset_mv = (v(outp) - v(outn)) * 1e3
print offset_mv
.endc
.end
