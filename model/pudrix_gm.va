`include "constants.vams"
`include "disciplines.vams"

module pudrix_gm_model(inp, inn, outp, outn, vcm, vdd, vss);
    inout inp, inn, outp, outn, vcm, vdd, vss;
    electrical inp, inn, outp, outn, vcm, vdd, vss;
    electrical lag;

    parameter real gm = 300e-6 from (0:inf);
    parameter real go = 3e-6 from [0:inf);
    parameter real gin = 0 from [0:inf);
    parameter real cin = 50e-15 from [0:inf);
    parameter real cout = 100e-15 from [0:inf);
    parameter real fp = 2e9 from (0:inf);
    parameter real a3 = 0;
    parameter real gsupply = 0;
    parameter real vddnominal = 3.3 from (0:inf);
    parameter real gcm = 1e-3 from (0:inf);

    real x, current, common;

    analog begin
        // excess phase as one pole on the input
        I(lag, vss) <+ V(lag, vss) - V(inp, inn);
        I(lag, vss) <+ ddt(V(lag, vss)) / (`M_TWO_PI * fp);
        x = V(lag, vss);

        // current into outp and out of outn
        current = gm * (x + a3 * x * x * x) + gsupply * (V(vdd, vss) - vddnominal);
        I(outp, vss) <+ -current;
        I(outn, vss) <+ current;

        // differential output conductance and the common-mode loop as a conductance to vcm
        common = (V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss);
        I(outp, outn) <+ go * V(outp, outn) / 2;
        I(outp, vss) <+ gcm * common;
        I(outn, vss) <+ gcm * common;

        // input and output loads
        I(inp, inn) <+ gin * V(inp, inn) / 2;
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));
    end
endmodule
