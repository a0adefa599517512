`timescale 1ns / 1ps

module sequencer (
    input  logic CLK,
    input  logic EN,
    output logic BIAS_EN,
    output logic CLK_EN,
    output logic GCLK,
    output logic PRESET,
    output logic READY
);

    logic sync_first;
    logic gate_open;

    assign BIAS_EN = EN;

    // enable synchroniser
    // the second stage samples on the falling edge, so CLK_EN rises half a period after the first
    // stage and while CLK is low, which lets the clock gate open at once
    always_ff @(posedge CLK or negedge EN)
        if (!EN)
            sync_first <= 1'b0;
        else
            sync_first <= EN;

    always_ff @(negedge CLK or negedge EN)
        if (!EN)
            CLK_EN <= 1'b0;
        else
            CLK_EN <= sync_first;

    // clock gate
    // the latch also clears on EN low so that GCLK falls at once, not at the next CLK low
    always_latch
        if (!EN)
            gate_open <= 1'b0;
        else if (!CLK)
            gate_open <= CLK_EN;

    assign GCLK = CLK & gate_open;

    // preset release
    // the first GCLK rising edge ends the first phase 2 and releases preset
    // clear from CLK_EN rather than EN, because an EN held low from time zero gives simulation no edge
    // while CLK_EN changes at the first falling CLK edge, and in silicon both clear this flop at once
    always_ff @(posedge GCLK or negedge CLK_EN)
        if (!CLK_EN)
            READY <= 1'b0;
        else
            READY <= CLK_EN;

    assign PRESET = !READY;

endmodule
