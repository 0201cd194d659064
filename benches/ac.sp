* dalvcsel ac bench: transconductance, bandwidth and output resistance
*-------------------------------------------------------------------------------
* ac.sp   small-signal figures at bias codes 0, 21 and 31
*-------------------------------------------------------------------------------
.include spice/dalvcsel.spice
.include benches/models.spice
.include benches/harness.spice
.param code=21 tvdd=0 tanode=0 vpp=0 tsine=0 fin=100meg acmag=1 probe=0

.control
set wr_singlescale
set wr_vecnames
foreach c 00 21 31
  * transconductance
  alterparam code=$c
  alterparam acmag=1
  alterparam probe=0
  reset
  ac dec 40 10meg 5g
  let vdiff = v(inp) - v(inn)
  let ijunc = i(v.xload.xlaser.vjunction)
  wrdata gm_code{$c}.data vdiff ijunc

  * output resistance
  alterparam acmag=0
  alterparam probe=1
  reset
  ac dec 40 10meg 5g
  let vout = v(outp) - v(outn)
  let itest = i(vtest)
  let iprobe = i(v.xload.vcouplep)
  wrdata rout_code{$c}.data vout itest iprobe
end
.endc
.end
