// ----------------------------------------------------------------------------
// tb_ctrl_reset.sv  power-down and reset test for baritone_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ctrl_reset;

    localparam real PERIOD      = 3906.25;
    localparam int  READY_EDGES = 10;
    localparam real SETTLE      = 0.001;

    logic clk = 1'b0;
    logic pd  = 1'b0;
    logic chop, clk_gated, rst, pda, hold, ready;
    logic [5:0] outputs;

    int failures = 0;
    int checks   = 0;
    int pulses   = 0;
    int releases = 0;
    bit armed    = 1'b0;
    realtime pda_fall  = 0.0;
    realtime hold_fall = 0.0;

    baritone_ctrl #(.READY_EDGES(READY_EDGES)) dut (
        .clk(clk), .pd(pd), .chop(chop), .clk_gated(clk_gated),
        .rst(rst), .pda(pda), .hold(hold), .ready(ready)
    );

    assign outputs = {chop, clk_gated, rst, pda, hold, ready};

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s (pd=%b clk=%b chop=%b clk_gated=%b rst=%b pda=%b hold=%b ready=%b)",
                 $realtime, what, pd, clk, chop, clk_gated, rst, pda, hold, ready);
    endtask

    task automatic check_known(input string when);
        checks++;
        if ($isunknown(outputs)) fail({"unknown output ", when});
    endtask

    // Unknown outputs
    // Every flop starts unknown, so checks begin at the first PD assertion.
    // Each check waits 1 ps, so that zero-delay events of one instant settle.
    always @(outputs) begin
        #(SETTLE);
        if (armed) check_known("after an output change");
    end

    always @(clk or pd) begin
        #(SETTLE);
        if (armed) check_known("after a CLK or PD edge");
    end

    always begin
        #(PERIOD / 8.0);
        if (armed) check_known("at the sampling tick");
    end

    // Power-down state
    always @(posedge pd) begin
        #(SETTLE);
        checks++;
        if (outputs !== 6'b001110)
            fail("PD does not set chop, clk_gated, rst, pda, hold and ready to 0 0 1 1 1 0");
    end

    // Release order
    // hold and rst must fall together, two CLK periods after pda, and hold
    // must never be low while pda is high.
    always @(negedge pda) if (armed) pda_fall = $realtime;

    always @(negedge hold) begin
        if (armed) begin
            hold_fall = $realtime;
            checks++;
            if (pda !== 1'b0 || hold_fall - pda_fall != 2 * PERIOD)
                fail("hold does not fall two periods after pda");
        end
    end

    always @(negedge rst) begin
        if (armed) begin
            releases++;
            checks++;
            if ($realtime - pda_fall != 2 * PERIOD)
                fail("rst does not fall with hold, two periods after pda");
        end
    end

    always @(pda or hold) begin
        #(SETTLE);
        checks++;
        if (armed && pda === 1'b1 && hold !== 1'b1) fail("hold low while pda is high");
    end

    // Stimulus
    // Pulse widths in CLK periods, down to 1 ns
    function automatic real pulse_width(input int index);
        case (index)
            0:       return 1.0;
            1:       return 0.75;
            2:       return 0.5;
            3:       return 0.25;
            4:       return 0.05;
            5:       return 0.001;
            default: return 0.000256;
        endcase
    endfunction

    task automatic wait_periods(input real count);
        #(count * PERIOD);
    endtask

    task automatic pulse(input real width);
        pd = 1'b1;
        pulses++;
        #(width);
        pd = 1'b0;
    endtask

    task automatic expect_ready(input string after);
        checks++;
        if (ready !== 1'b1 || rst !== 1'b0 || hold !== 1'b0 || pda !== 1'b0)
            fail({"no wake-up after ", after});
    endtask

    // Waits for the wanted CLK level and chopper state, then moves a quarter
    // period into that half. The wait is bounded so that a stuck chopper
    // still lets the test finish.
    task automatic reach(input logic level, input logic state);
        int tries = 0;
        do begin
            if (level) @(posedge clk);
            else       @(negedge clk);
            #(PERIOD / 4.0);
            tries++;
        end while (chop !== state && tries < 4);
        checks++;
        if (chop !== state) fail($sformatf("chop never reaches %b", state));
    endtask

    initial begin
        // PD asserted ahead of the first CLK edge, with every flop unknown
        wait_periods(0.23);
        pd    = 1'b1;
        armed = 1'b1;
        wait_periods(6.0);

        // PD released, then the full wake-up
        pd = 1'b0;
        wait_periods(READY_EDGES + 3.0);
        expect_ready("the first release");

        // PD pulses in mid-run at both CLK levels and chopper states
        for (int level = 0; level < 2; level++) begin
            for (int state = 0; state < 2; state++) begin
                reach(level[0], state[0]);
                pulse(1.5 * PERIOD);
                wait_periods(READY_EDGES + 3.0);
                expect_ready($sformatf("a pulse at clk=%0d chop=%0d", level, state));
            end
        end

        // Pulses of one CLK period and less
        for (int level = 0; level < 2; level++) begin
            for (int state = 0; state < 2; state++) begin
                for (int index = 0; index < 7; index++) begin
                    reach(level[0], state[0]);
                    pulse(pulse_width(index) * PERIOD);
                    wait_periods(READY_EDGES + 3.0);
                    expect_ready($sformatf("a pulse of %0.6f periods at clk=%0d chop=%0d",
                                           pulse_width(index), level, state));
                end
            end
        end

        // Pulses ending on each CLK edge, the synchronizer's worst case
        @(posedge clk);
        #(PERIOD / 4.0);
        pulse(PERIOD / 4.0);
        wait_periods(READY_EDGES + 3.0);
        expect_ready("a pulse ending on a CLK fall");
        @(posedge clk);
        #(PERIOD / 4.0);
        pulse(3.0 * PERIOD / 4.0);
        wait_periods(READY_EDGES + 3.0);
        expect_ready("a pulse ending on a CLK rise");

        // A pulse starting on a CLK rise
        @(posedge clk);
        pulse(PERIOD / 2.0);
        wait_periods(READY_EDGES + 3.0);
        expect_ready("a pulse starting on a CLK rise");

        // A second pulse before READY
        pulse(PERIOD);
        wait_periods(5.0);
        pulse(0.3 * PERIOD);
        wait_periods(READY_EDGES + 3.0);
        expect_ready("a pulse during wake-up");

        if (checks < 1000) fail($sformatf("only %0d checks made", checks));
        if (releases != pulses + 1)
            fail($sformatf("%0d rst releases for %0d PD releases", releases, pulses + 1));
        $display("pulses = %0d", pulses);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
