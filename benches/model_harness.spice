*-------------------------------------------------------------------------------
* model_harness.spice   Verilog-A model wired to the bench models
*-------------------------------------------------------------------------------
* The deck sets the fitted parameters gn, a3, fp1, fp2, rd2, iq, i0, ilsb and vk.

.model lld dalvcsel_model gn={gn} a3={a3} fp1={fp1} fp2={fp2} rd2={rd2} iq={iq} i0={i0} ilsb={ilsb} vk={vk}
ndut   inp inn outp outn isink vdd 0 code4 code3 code2 code1 code0 lld

* The model has no reference pin, so the reference current is sunk at 0.6 V.
rref   iref 0 6k

.include benches/fixture.spice
