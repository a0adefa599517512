`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 200.0;
    localparam int PULSES = 300;
    localparam int LEAST_READY = PULSES / 4;

    logic CLK = 1'b0;
    logic EN = 1'b0;
    logic BIAS_EN, CLK_EN, GCLK, PRESET, READY;

    int seed = 1;
    int failures = 0;
    int checks = 0;
    int enabled_edges = 0;
    int ready_rises = 0;

    sequencer dut (.CLK, .EN, .BIAS_EN, .CLK_EN, .GCLK, .PRESET, .READY);

    always #(PERIOD / 2) CLK = !CLK;

    // reference model
    // counts the CLK edges of either sense that find EN high, from the first rising one on:
    // the falling edge after it sets CLK_EN, and the rising edge after that starts GCLK and raises READY
    always @(CLK)
        if (EN && (enabled_edges > 0 || CLK) && enabled_edges < 8)
            enabled_edges <= enabled_edges + 1;

    always @(negedge EN)
        enabled_edges <= 0;

    function automatic logic [4:0] expected();
        logic ready;
        ready = EN && enabled_edges >= 3;
        return {EN, EN && enabled_edges >= 2, EN && CLK && enabled_edges >= 3, !ready, ready};
    endfunction

    task automatic fail(string text);
        failures++;
        if (failures <= 10)
            $display("%0t %s", $time, text);
    endtask

    task automatic check(string moment);
        logic [4:0] actual;
        actual = {BIAS_EN, CLK_EN, GCLK, PRESET, READY};
        checks++;
        if (actual !== expected())
            fail($sformatf("%s: BIAS_EN CLK_EN GCLK PRESET READY = %b, expected %b",
                           moment, actual, expected()));
    endtask

    // sampling at mid phase and just after EN falls
    // checks start at the first CLK falling edge, because CLK_EN leaves its unknown state only
    // at its own first clock edge with EN low (the reset test covers that start)
    always @(CLK) begin
        #(PERIOD / 4);
        if ($realtime > PERIOD)
            check("mid phase");
    end

    always @(negedge EN) begin
        #1;
        check("after EN fall");
    end

    always @(posedge READY)
        ready_rises++;

    // GCLK pulses
    // a glitch-free gate lets GCLK rise only with CLK and fall only with CLK or EN
    function automatic bit on_grid(real time_ns, real offset);
        real phase;
        phase = time_ns - offset - PERIOD * $floor((time_ns - offset) / PERIOD);
        return phase < 0.001 || phase > PERIOD - 0.001;
    endfunction

    always @(posedge GCLK) begin
        checks++;
        if (!on_grid($realtime, PERIOD / 2))
            fail("GCLK rose away from a CLK rising edge");
    end

    always @(negedge GCLK) begin
        checks++;
        if (EN && !on_grid($realtime, 0.0))
            fail("GCLK fell away from a CLK falling edge with EN high");
    end

    // stimulus
    // EN moves at least 1 ns away from CLK edges and sampling instants, because the rtl has no
    // metastability to model and a tie with a sample is a race
    function automatic real away_from_edges(real wait_time);
        real grid, phase;
        grid = PERIOD / 4;
        phase = ($realtime + wait_time) - grid * $floor(($realtime + wait_time) / grid);
        if (phase < 1.0)
            return wait_time + 1.0;
        if (phase > grid - 1.0)
            return wait_time + 2.0;
        return wait_time;
    endfunction

    function automatic real random_time(int least_ns, int most_ns);
        return real'(least_ns + ($unsigned($random(seed)) % (most_ns - least_ns + 1)))
            + real'($unsigned($random(seed)) % 1000) / 1000.0;
    endfunction

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #(away_from_edges(3 * PERIOD));
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            EN = 1'b1;
            #(away_from_edges(random_time(50, 2400)));
            EN = 1'b0;
            #(away_from_edges(random_time(10, 1200)));
        end
        #(2 * PERIOD);

        if (checks < PULSES)
            fail($sformatf("only %0d checks ran, expected at least %0d", checks, PULSES));
        if (ready_rises < LEAST_READY)
            fail($sformatf("READY rose %0d times, expected at least %0d", ready_rises, LEAST_READY));
        $display("checks = %0d", checks);
        $display("ready_rises = %0d", ready_rises);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
