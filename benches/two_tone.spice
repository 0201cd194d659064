*-------------------------------------------------------------------------------
* two_tone.spice   second tone and transient of the im3 benches
*-------------------------------------------------------------------------------
* The second tone is the Norton copy of a source in series with each 50 ohm
* side of the harness source, so both tones see the same source impedance.
itonep 0 inp sin(0 {vpp2/200}  {fin2})
itonen 0 inn sin(0 {-vpp2/200} {fin2})

.control
set wr_singlescale
set wr_vecnames
save inp inn v.xload.xlaser.vjunction#branch

* 300 ns for the cathode network, then two periods of the 5 MHz tone spacing,
* as the model bench takes them
tran 20p 700n 270n 20p
let vdiff = v(inp) - v(inn)
let ijunc = i(v.xload.xlaser.vjunction)
wrdata im3.data vdiff ijunc
.endc
