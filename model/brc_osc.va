// brc_osc: behavioural model of the babyringclock oscillator, ports as brc_top
//
// f = fn * (1 + a1*dv + a2*dv^2) / (1 - share + share*u)
//   dv    = V(vdd) - vnom
//   u     = (n0 + cn) / (n0 + code) * (in0 / ib)^m, the starving current of the trim point over the present one
//   share = part of the period that the starved stages take at the trim point
// the phase (in cycles) is integrated on an internal node, and clk is a smooth function of it

`include "disciplines.vams"
`include "constants.vams"

module brc_osc(vdd, vss, en, ibias, trim0, trim1, trim2, trim3, clk);
    inout vdd, vss, en, ibias, trim0, trim1, trim2, trim3, clk;
    electrical vdd, vss, en, ibias, trim0, trim1, trim2, trim3, clk;
    electrical phase;

    // fitted at each corner
    parameter real fn = 200e6 from (0:inf);      // Hz at vnom, code cn and in0
    parameter real a1 = 0.0;                      // 1/V
    parameter real a2 = 0.0;                      // 1/V^2
    parameter real cn = 12 from [0:15];           // code trimmed at vnom
    parameter real share = 0.5 from [0:1];        // starved part of the period
    parameter real m = 1 from [0:inf);            // ibias exponent, the measured sensitivity over share
    parameter real in0 = 10e-6 from (0:inf);      // bench current of the fit
    parameter real rib = 50e3 from (0:inf);       // ibias input, volts over current at in0
    parameter real ceff = 40e-15 from [0:inf);    // supply current over vdd times f, 50 fF load included

    // design constants
    parameter real vnom = 1.2;
    parameter real n0 = 36 from (0:inf);          // base leg of the dac, in units of code 1
    parameter real imin = 1e-9 from (0:inf);      // keeps u finite with the bench current off

    // output and control shaping
    parameter real sharp = 20 from (0:inf);       // clk edge is about 2/(pi*sharp) of a cycle
    parameter real rout = 200 from (0:inf);
    parameter real vlogic = 0.03 from (0:inf);    // width of the en and trim thresholds
    parameter real park = -0.25;                  // phase held while en is low, clk low
    parameter real tpark = 1e-9 from (0:inf);
    parameter real cphase = 1e-12 from (0:inf);   // farad per cycle on the phase node

    real supply, on, code, ib, u, f, target;

    analog begin
        supply = V(vdd, vss);
        on = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / vlogic));

        // trim inputs
        code = 0.5 * (1 + tanh((V(trim0, vss) - supply / 2) / vlogic))
             + 2 * 0.5 * (1 + tanh((V(trim1, vss) - supply / 2) / vlogic))
             + 4 * 0.5 * (1 + tanh((V(trim2, vss) - supply / 2) / vlogic))
             + 8 * 0.5 * (1 + tanh((V(trim3, vss) - supply / 2) / vlogic));

        // bias input
        I(ibias, vss) <+ V(ibias, vss) / rib;
        ib = sqrt(pow(V(ibias, vss) / rib, 2) + imin * imin);

        // frequency law
        u = (n0 + cn) / (n0 + code) * pow(in0 / ib, m);
        f = fn * (1 + a1 * (supply - vnom) + a2 * pow(supply - vnom, 2)) / (1 - share + share * u);

        // phase: runs at f while enabled, relaxes to park otherwise
        I(phase) <+ cphase * ddt(V(phase));
        I(phase) <+ -cphase * (on * f + (1 - on) * (park - V(phase)) / tpark);

        // clk and supply current
        target = on * supply * 0.5 * (1 + tanh(sharp * sin(2 * `M_PI * V(phase))));
        I(clk, vss) <+ (V(clk, vss) - target) / rout;
        I(vdd, vss) <+ on * ceff * supply * f;
    end
endmodule
