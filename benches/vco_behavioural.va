`include "constants.vams"
`include "disciplines.vams"

module vco_behavioural(vp, vn, vctrl);
    inout vp, vn;
    input vctrl;
    electrical vp, vn, vctrl;
    electrical excess;

    parameter real f0 = 4.0e9;
    parameter real v0 = 0.9;
    parameter real kv = -200.0e6;
    parameter real amplitude = 0.5;
    parameter real vcm = 0.9;
    parameter real rout = 200.0 from (0:inf);
    parameter real phase0 = 0.0;

    real frequency_offset, phase, wave;

    analog begin
        // excess phase in cycles on its own node, so the node stays a few volts and
        // the carrier f0*t is added exactly instead of being integrated to thousands of cycles
        frequency_offset = kv * (V(vctrl) - v0);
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
