*-------------------------------------------------------------------------------
* model_top.spice   Verilog-A model in place of the top level
*-------------------------------------------------------------------------------
* The deck sets the fitted parameters gn, a3, fp1, fp2, rd2, iq, i0, ilsb and vk.
.model lld dalvcsel_model gn={gn} a3={a3} fp1={fp1} fp2={fp2} rd2={rd2} iq={iq} i0={i0} ilsb={ilsb} vk={vk}

* The model has no reference or enable pin, so the reference current is sunk
* by a resistor and en is left open.
.subckt dalvcsel vdd vss inp inn outp outn isink iref en code4 code3 code2 code1 code0
ndut   inp inn outp outn isink vdd vss code4 code3 code2 code1 code0 lld
rref   iref vss 6k
.ends dalvcsel
