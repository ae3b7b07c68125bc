`include "disciplines.vams"
`include "constants.vams"

// parameters come from the model bench, fitted at one corner at 100 mhz
module rigtune_lna(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;

    parameter real a1 = 6.0 from (-inf:inf);              // V/V, open-circuit, differential
    parameter real a3 = 0.0 from (-inf:inf);              // V/V^3
    parameter real rin = 100.0 from (0:inf);              // ohm, differential
    parameter real rout = 100.0 from (0:inf);             // ohm, differential
    parameter real in_noise = 0.0 from [0:inf);           // A/sqrt(Hz), across the input pins
    parameter real vcm_in = 0.5 from (-inf:inf);          // V, input common mode
    parameter real vcm_out = 0.42 from (-inf:inf);        // V, output common mode

    real v, vo;

    analog begin
        v = V(inp, inn);
        vo = a1 * v + a3 * v * v * v;

        // input
        I(inp, inn) <+ v / rin;
        I(inp, inn) <+ white_noise(in_noise * in_noise, "input");

        // The input common mode is held at vcm_in through rin/2 a side, which carries no
        // differential current, so the model has a DC path of its own behind AC coupling.
        I(inp, vss) <+ (V(inp, vss) - vcm_in - v / 2) / (rin / 2);
        I(inn, vss) <+ (V(inn, vss) - vcm_in + v / 2) / (rin / 2);

        // output, vo behind rout about vcm_out
        I(outp, vss) <+ (V(outp, vss) - vcm_out - vo / 2) / (rout / 2);
        I(outn, vss) <+ (V(outn, vss) - vcm_out + vo / 2) / (rout / 2);
    end
endmodule
