`include "constants.vams"
`include "disciplines.vams"

module vco_behavioural(vp, vn, vctrl);
    inout vp, vn;
    input vctrl;
    electrical vp, vn, vctrl;
    electrical excess;

    // frequency f0 + kv x + kv2 x^2 + kv3 x^3 + kv4 x^4, x = vctrl - v0, held at vmin and vmax
    parameter real f0 = 4.0e9;
    parameter real v0 = 0.9;
    parameter real kv = -200.0e6;
    parameter real kv2 = 0.0;
    parameter real kv3 = 0.0;
    parameter real kv4 = 0.0;
    parameter real vmin = -1.0e3;
    parameter real vmax = 1.0e3;
    parameter real amplitude = 0.5;
    parameter real vcm = 0.9;
    parameter real rout = 200.0 from (0:inf);
    parameter real phase0 = 0.0;

    real x, frequency_offset, phase, wave;

    analog begin
        // excess phase in cycles on its own node, so the node stays a few volts and
        // the carrier f0*t is added exactly instead of being integrated to thousands of cycles
        x = V(vctrl);
        if (x < vmin)
            x = vmin;
        if (x > vmax)
            x = vmax;
        x = x - v0;
        frequency_offset = x * (kv + x * (kv2 + x * (kv3 + x * kv4)));
        if ($abstime <= 0.0)
            frequency_offset = 0.0;
        I(excess) <+ 1.0e-9 * ddt(V(excess));
        I(excess) <+ -1.0e-9 * frequency_offset;
        I(excess) <+ 1.0e-12 * V(excess);

        phase = f0 * $abstime + V(excess) + phase0;
        wave = amplitude * sin(`M_TWO_PI * phase);

        // norton outputs, rout a side
        I(vp) <+ (V(vp) - (vcm + wave)) / rout;
        I(vn) <+ (V(vn) - (vcm - wave)) / rout;
    end
endmodule
