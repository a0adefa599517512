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
    logic counted;

    assign BIAS_EN = EN;

    // enable synchroniser
    always_ff @(posedge CLK or negedge EN)
        if (!EN) begin
            sync_first <= 1'b0;
            CLK_EN <= 1'b0;
        end else begin
            sync_first <= EN;
            CLK_EN <= sync_first;
        end

    // clock gate
    // the latch also clears on EN low so that GCLK falls at once, not at the next CLK low
    always_latch
        if (!EN)
            gate_open <= 1'b0;
        else if (!CLK)
            gate_open <= CLK_EN;

    assign GCLK = CLK & gate_open;

    // preset count
    // clear from CLK_EN rather than EN, because an EN held low from time zero gives simulation no edge
    // while CLK_EN changes at the first CLK edge, and in silicon both clear these flops at once
    always_ff @(posedge GCLK or negedge CLK_EN)
        if (!CLK_EN) begin
            counted <= 1'b0;
            READY <= 1'b0;
        end else begin
            counted <= CLK_EN;
            READY <= counted;
        end

    assign PRESET = !READY;

endmodule
