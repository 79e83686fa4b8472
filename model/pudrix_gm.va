`include "constants.vams"
`include "disciplines.vams"

module pudrix_gm_model(inp, inn, outp, outn, vcm, bias, vdd, vss);
    inout inp, inn, outp, outn, vcm, bias, vdd, vss;
    electrical inp, inn, outp, outn, vcm, bias, vdd, vss;
    electrical lag, lagging, modulation, biaslag;
    electrical supplystate0, supplystate1, supplystate2, supplystate3;
    electrical gainstate0, gainstate1, gainstate2, gainstate3;
    electrical commonsupplystate0, commonsupplystate1, commonsupplystate2, commonsupplystate3;
    electrical inputcommonstate0, inputcommonstate1, inputcommonstate2, inputcommonstate3;
    electrical outputcommonstate0, outputcommonstate1, outputcommonstate2, outputcommonstate3;
    electrical linesupplystate0, linesupplystate1, linesupplystate2, linesupplystate3;

    parameter real gm = 300e-6 from (0:inf);
    parameter real go = 3e-6 from [0:inf);
    parameter real gin = 0 from [0:inf);
    parameter real cin = 50e-15 from [0:inf);
    parameter real cout = 100e-15 from [0:inf);
    parameter real fp = 2e9 from (0:inf);
    parameter real a3 = 0;
    parameter real ioffset = 0;
    parameter real vddnominal = 3.3 from (0:inf);
    parameter real gcm = 1e-3 from (0:inf);
    parameter real ccm = 0 from [0:inf);
    parameter real tcm = 0 from [0:inf);
    parameter real cline = 0 from [0:inf);
    parameter real tline = 0 from [0:inf);

    // Each coupling below is a ratio of polynomials in s / (2 pi fnormal), in siemens or per volt. The default
    // denominators are a fourth-order pole at fnormal, so that the states of an unused coupling stay quiet.
    parameter real fnormal = 1e6 from (0:inf);
    parameter real supplynumerator0 = 0;
    parameter real supplynumerator1 = 0;
    parameter real supplynumerator2 = 0;
    parameter real supplynumerator3 = 0;
    parameter real supplynumerator4 = 0;
    parameter real supplydenominator1 = 4 from [0:inf);
    parameter real supplydenominator2 = 6 from [0:inf);
    parameter real supplydenominator3 = 4 from [0:inf);
    parameter real supplydenominator4 = 1 from (0:inf);
    parameter real gainnumerator0 = 0;
    parameter real gainnumerator1 = 0;
    parameter real gainnumerator2 = 0;
    parameter real gainnumerator3 = 0;
    parameter real gainnumerator4 = 0;
    parameter real gaindenominator1 = 4 from [0:inf);
    parameter real gaindenominator2 = 6 from [0:inf);
    parameter real gaindenominator3 = 4 from [0:inf);
    parameter real gaindenominator4 = 1 from (0:inf);
    parameter real commonsupplynumerator0 = 0;
    parameter real commonsupplynumerator1 = 0;
    parameter real commonsupplynumerator2 = 0;
    parameter real commonsupplynumerator3 = 0;
    parameter real commonsupplynumerator4 = 0;
    parameter real commonsupplydenominator1 = 4 from [0:inf);
    parameter real commonsupplydenominator2 = 6 from [0:inf);
    parameter real commonsupplydenominator3 = 4 from [0:inf);
    parameter real commonsupplydenominator4 = 1 from (0:inf);
    parameter real inputcommonnumerator0 = 0;
    parameter real inputcommonnumerator1 = 0;
    parameter real inputcommonnumerator2 = 0;
    parameter real inputcommonnumerator3 = 0;
    parameter real inputcommonnumerator4 = 0;
    parameter real inputcommondenominator1 = 4 from [0:inf);
    parameter real inputcommondenominator2 = 6 from [0:inf);
    parameter real inputcommondenominator3 = 4 from [0:inf);
    parameter real inputcommondenominator4 = 1 from (0:inf);
    parameter real outputcommonnumerator0 = 0;
    parameter real outputcommonnumerator1 = 0;
    parameter real outputcommonnumerator2 = 0;
    parameter real outputcommonnumerator3 = 0;
    parameter real outputcommonnumerator4 = 0;
    parameter real outputcommondenominator1 = 4 from [0:inf);
    parameter real outputcommondenominator2 = 6 from [0:inf);
    parameter real outputcommondenominator3 = 4 from [0:inf);
    parameter real outputcommondenominator4 = 1 from (0:inf);
    parameter real linesupplynumerator0 = 0;
    parameter real linesupplynumerator1 = 0;
    parameter real linesupplynumerator2 = 0;
    parameter real linesupplynumerator3 = 0;
    parameter real linesupplynumerator4 = 0;
    parameter real linesupplydenominator1 = 4 from [0:inf);
    parameter real linesupplydenominator2 = 6 from [0:inf);
    parameter real linesupplydenominator3 = 4 from [0:inf);
    parameter real linesupplydenominator4 = 1 from (0:inf);

    real x, shaped, ripple, incoming, common, omega, current, pushed;

    analog begin
        // excess phase as one pole on the input
        I(lag, vss) <+ V(lag, vss) - V(inp, inn);
        I(lag, vss) <+ ddt(V(lag, vss)) / (`M_TWO_PI * fp);
        x = V(lag, vss);

        // A compressive third-order term saturates as x / sqrt(1 + 2 |a3| x^2), which has the same cubic term,
        // because the bare polynomial turns back beyond 2.4 V and gives the ladder false operating points.
        if (a3 < 0)
            shaped = x / sqrt(1 - 2 * a3 * x * x);
        else
            shaped = x + a3 * x * x * x;

        // each coupling's source through its denominator, every state the derivative of the one before
        ripple = V(vdd, vss) - vddnominal;
        incoming = (V(inp, vss) + V(inn, vss)) / 2 - V(vcm, vss);
        common = (V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss);
        omega = `M_TWO_PI * fnormal;
        I(supplystate0) <+ ddt(V(supplystate0)) / omega - V(supplystate1);
        I(supplystate1) <+ ddt(V(supplystate1)) / omega - V(supplystate2);
        I(supplystate2) <+ ddt(V(supplystate2)) / omega - V(supplystate3);
        I(supplystate3) <+ V(supplystate0) + supplydenominator1 * V(supplystate1)
            + supplydenominator2 * V(supplystate2) + supplydenominator3 * V(supplystate3)
            + supplydenominator4 * ddt(V(supplystate3)) / omega - ripple;
        I(gainstate0) <+ ddt(V(gainstate0)) / omega - V(gainstate1);
        I(gainstate1) <+ ddt(V(gainstate1)) / omega - V(gainstate2);
        I(gainstate2) <+ ddt(V(gainstate2)) / omega - V(gainstate3);
        I(gainstate3) <+ V(gainstate0) + gaindenominator1 * V(gainstate1)
            + gaindenominator2 * V(gainstate2) + gaindenominator3 * V(gainstate3)
            + gaindenominator4 * ddt(V(gainstate3)) / omega - ripple;
        I(commonsupplystate0) <+ ddt(V(commonsupplystate0)) / omega - V(commonsupplystate1);
        I(commonsupplystate1) <+ ddt(V(commonsupplystate1)) / omega - V(commonsupplystate2);
        I(commonsupplystate2) <+ ddt(V(commonsupplystate2)) / omega - V(commonsupplystate3);
        I(commonsupplystate3) <+ V(commonsupplystate0) + commonsupplydenominator1 * V(commonsupplystate1)
            + commonsupplydenominator2 * V(commonsupplystate2) + commonsupplydenominator3 * V(commonsupplystate3)
            + commonsupplydenominator4 * ddt(V(commonsupplystate3)) / omega - ripple;
        I(inputcommonstate0) <+ ddt(V(inputcommonstate0)) / omega - V(inputcommonstate1);
        I(inputcommonstate1) <+ ddt(V(inputcommonstate1)) / omega - V(inputcommonstate2);
        I(inputcommonstate2) <+ ddt(V(inputcommonstate2)) / omega - V(inputcommonstate3);
        I(inputcommonstate3) <+ V(inputcommonstate0) + inputcommondenominator1 * V(inputcommonstate1)
            + inputcommondenominator2 * V(inputcommonstate2) + inputcommondenominator3 * V(inputcommonstate3)
            + inputcommondenominator4 * ddt(V(inputcommonstate3)) / omega - incoming;
        I(outputcommonstate0) <+ ddt(V(outputcommonstate0)) / omega - V(outputcommonstate1);
        I(outputcommonstate1) <+ ddt(V(outputcommonstate1)) / omega - V(outputcommonstate2);
        I(outputcommonstate2) <+ ddt(V(outputcommonstate2)) / omega - V(outputcommonstate3);
        I(outputcommonstate3) <+ V(outputcommonstate0) + outputcommondenominator1 * V(outputcommonstate1)
            + outputcommondenominator2 * V(outputcommonstate2) + outputcommondenominator3 * V(outputcommonstate3)
            + outputcommondenominator4 * ddt(V(outputcommonstate3)) / omega - common;
        I(linesupplystate0) <+ ddt(V(linesupplystate0)) / omega - V(linesupplystate1);
        I(linesupplystate1) <+ ddt(V(linesupplystate1)) / omega - V(linesupplystate2);
        I(linesupplystate2) <+ ddt(V(linesupplystate2)) / omega - V(linesupplystate3);
        I(linesupplystate3) <+ V(linesupplystate0) + linesupplydenominator1 * V(linesupplystate1)
            + linesupplydenominator2 * V(linesupplystate2) + linesupplydenominator3 * V(linesupplystate3)
            + linesupplydenominator4 * ddt(V(linesupplystate3)) / omega - ripple;
        I(modulation) <+ V(modulation)
            - (gainnumerator0 * V(gainstate0) + gainnumerator1 * V(gainstate1)
               + gainnumerator2 * V(gainstate2) + gainnumerator3 * V(gainstate3)
               + gainnumerator4 * ddt(V(gainstate3)) / omega);

        // differential current into outp and out of outn
        current = gm * shaped * (1 + V(modulation)) + ioffset
            + supplynumerator0 * V(supplystate0) + supplynumerator1 * V(supplystate1)
            + supplynumerator2 * V(supplystate2) + supplynumerator3 * V(supplystate3)
            + supplynumerator4 * ddt(V(supplystate3)) / omega
            + inputcommonnumerator0 * V(inputcommonstate0) + inputcommonnumerator1 * V(inputcommonstate1)
            + inputcommonnumerator2 * V(inputcommonstate2) + inputcommonnumerator3 * V(inputcommonstate3)
            + inputcommonnumerator4 * ddt(V(inputcommonstate3)) / omega
            + outputcommonnumerator0 * V(outputcommonstate0) + outputcommonnumerator1 * V(outputcommonstate1)
            + outputcommonnumerator2 * V(outputcommonstate2) + outputcommonnumerator3 * V(outputcommonstate3)
            + outputcommonnumerator4 * ddt(V(outputcommonstate3)) / omega;
        I(outp, vss) <+ -current;
        I(outn, vss) <+ current;

        // common-mode loop as an admittance to vcm, and the common-mode current that the supply pushes into both
        pushed = commonsupplynumerator0 * V(commonsupplystate0) + commonsupplynumerator1 * V(commonsupplystate1)
            + commonsupplynumerator2 * V(commonsupplystate2) + commonsupplynumerator3 * V(commonsupplystate3)
            + commonsupplynumerator4 * ddt(V(commonsupplystate3)) / omega;
        I(lagging) <+ V(lagging) + tcm * ddt(V(lagging)) - common;
        I(outp, vss) <+ gcm * V(lagging) + ccm * ddt(V(lagging)) - pushed;
        I(outn, vss) <+ gcm * V(lagging) + ccm * ddt(V(lagging)) - pushed;

        // the cell's gates on the BIAS2 line, and the current that the supply draws through them
        I(biaslag) <+ V(biaslag) + tline * ddt(V(biaslag)) - V(bias, vss);
        I(bias, vss) <+ cline * ddt(V(biaslag))
            + linesupplynumerator0 * V(linesupplystate0) + linesupplynumerator1 * V(linesupplystate1)
            + linesupplynumerator2 * V(linesupplystate2) + linesupplynumerator3 * V(linesupplystate3)
            + linesupplynumerator4 * ddt(V(linesupplystate3)) / omega;

        // differential output conductance, and input and output loads
        I(outp, outn) <+ go * V(outp, outn) / 2;
        I(inp, inn) <+ gin * V(inp, inn) / 2;
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ ddt(cout * V(outn, vss));
    end
endmodule
