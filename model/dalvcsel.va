//------------------------------------------------------------------------------
// dalvcsel.va   behavioural model of the dalvcsel VCSEL driver
//------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Width of the code threshold. A bit turns over within about 10 mV of
// vdd/2, and a pin at either rail reads exactly 0 or 1.
`define CODE_WIDTH 5e-3

`define BIT(pin) (0.5 * (1.0 + tanh((V(pin, vss) - 0.5 * V(vdd, vss)) / `CODE_WIDTH)))

module dalvcsel_model(inp, inn, outp, outn, isink, vdd, vss, code4, code3, code2, code1, code0);
    inout inp, inn, outp, outn, isink, vdd, vss;
    input code4, code3, code2, code1, code0;
    electrical inp, inn, outp, outn, isink, vdd, vss;
    electrical code4, code3, code2, code1, code0;
    electrical pole1, pole2;

    //--------------------------------------------------------------------------
    // parameters
    //--------------------------------------------------------------------------
    parameter real gn   = 25e-3    from (0:inf);    // S
    parameter real a3   = 0.0;                      // 1/V^2
    parameter real fp1  = 1e9      from (0:inf);    // Hz
    parameter real fp2  = 3e9      from (0:inf);    // Hz
    parameter real rd2  = 25.0     from (0:inf);    // ohm
    parameter real iq   = 6e-3     from [0:inf);    // A
    parameter real i0   = 1.935e-3 from [0:inf);    // A
    parameter real ilsb = 193.5e-6 from [0:inf);    // A
    parameter real vk   = 0.1      from (0:inf);    // V

    real vd, y, code, full_scale;

    analog begin
        //----------------------------------------------------------------------
        // input and third-order term
        //----------------------------------------------------------------------
        vd = V(inp, inn);
        y  = vd - a3 * vd * vd * vd;

        //----------------------------------------------------------------------
        // two real poles
        //----------------------------------------------------------------------
        // Each pole node is driven by a unit conductance and loaded by
        // 1/(2 pi fp), so its voltage is the one before it over (1 + jf/fp).
        I(pole1, vss) <+ V(pole1, vss) - y + ddt(V(pole1, vss) / (`M_TWO_PI * fp1));
        I(pole2, vss) <+ V(pole2, vss) - V(pole1, vss) + ddt(V(pole2, vss) / (`M_TWO_PI * fp2));

        //----------------------------------------------------------------------
        // output stage
        //----------------------------------------------------------------------
        I(vdd, outp)  <+ V(vdd, outp) / rd2;
        I(vdd, outn)  <+ V(vdd, outn) / rd2;
        I(outp, vss)  <+ iq;
        I(outn, vss)  <+ iq;
        I(outn, outp) <+ 0.5 * gn * V(pole2, vss);

        //----------------------------------------------------------------------
        // bias sink
        //----------------------------------------------------------------------
        code = 16 * `BIT(code4) + 8 * `BIT(code3) + 4 * `BIT(code2) + 2 * `BIT(code1) + `BIT(code0);
        full_scale = i0 + code * ilsb;
        I(isink, vss) <+ full_scale * (1.0 - limexp(-V(isink, vss) / vk));
    end
endmodule
