`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 200.0;
    localparam int CHECKED_CLOCKS = 8;

    // EN starts low with no edge, the hardest case for an asynchronous clear in simulation
    logic CLK = 1'b0;
    logic EN = 1'b0;
    logic BIAS_EN, CLK_EN, GCLK, PRESET, READY;

    logic [4:0] ever_unknown = '0;
    int samples = 0;

    sequencer dut (.CLK, .EN, .BIAS_EN, .CLK_EN, .GCLK, .PRESET, .READY);

    always #(PERIOD / 2) CLK = !CLK;

    task automatic sample();
        logic [4:0] outputs;
        outputs = {BIAS_EN, CLK_EN, GCLK, PRESET, READY};
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i]))
                ever_unknown[i] = 1'b1;
        samples++;
    endtask

    initial begin
        // one rising and one falling CLK edge with EN low clear both synchroniser stages, the second
        // stage samples on the falling edge
        @(posedge CLK);
        @(negedge CLK);

        // power-down with CLK running
        repeat (2 * CHECKED_CLOCKS) begin
            #(PERIOD / 4);
            sample();
            #(PERIOD / 4);
        end

        // enable through READY
        #(PERIOD / 4 + 3.0);
        EN = 1'b1;
        repeat (2 * CHECKED_CLOCKS) begin
            #(PERIOD / 2);
            sample();
        end

        if (samples != 4 * CHECKED_CLOCKS)
            $fatal(1, "took %0d samples, expected %0d", samples, 4 * CHECKED_CLOCKS);
        if (READY !== 1'b1)
            $fatal(1, "READY did not rise after enable");
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish(0);
    end

endmodule
