`timescale 1ns / 1ps

// d_cosim drives an unknown output low, and the biquad's operating point needs PRESET high
// before the first CLK edge, so the bridge carries PRESET inverted and the spice view inverts it back
module sequencer_cosim (
    input  logic CLK,
    input  logic EN,
    output logic BIAS_EN,
    output logic CLK_EN,
    output logic GCLK,
    output logic PRESET_N,
    output logic READY
);

    logic preset;

    sequencer core (
        .CLK(CLK),
        .EN(EN),
        .BIAS_EN(BIAS_EN),
        .CLK_EN(CLK_EN),
        .GCLK(GCLK),
        .PRESET(preset),
        .READY(READY)
    );

    assign PRESET_N = !preset;

endmodule
