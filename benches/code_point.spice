*-------------------------------------------------------------------------------
* code_point.spice   bias current, gm and Rout at the deck's code
*-------------------------------------------------------------------------------
* The data files carry the code in two digits, as those of the ac bench do.
.csparam code={code}

.control
set wr_singlescale
set wr_vecnames
let number = code
set digits = "$&number"
if number < 10
  set digits = "0$&number"
end

* bias current
op
let ib_ma = i(v.xload.xlaser.vjunction) * 1e3
print ib_ma

* transconductance
alterparam acmag=1
reset
ac dec 40 10meg 5g
let vdiff = v(inp) - v(inn)
let ijunc = i(v.xload.xlaser.vjunction)
wrdata gm_code{$digits}.data vdiff ijunc

* output resistance
alterparam acmag=0
alterparam probe=1
reset
ac dec 40 10meg 5g
let vout = v(outp) - v(outn)
let itest = i(vtest)
let iprobe = i(v.xload.vcouplep)
wrdata rout_code{$digits}.data vout itest iprobe
.endc
