// ----------------------------------------------------------------------------
// tb_baritone_ctrl.sv  self-checking testbench for baritone_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_baritone_ctrl;

    localparam real PERIOD      = 3906.25;
    localparam int  READY_EDGES = 10;
    localparam real SETTLE      = 5.0;

    logic clk = 1'b0;
    logic pd  = 1'b0;
    logic chop, clk_gated, rst, pda, hold, ready;

    int   failures = 0;
    int   checks   = 0;
    int   edges    = 0;
    int   falls    = 0;
    bit   armed    = 1'b0;
    real  last_clk_edge = 0.0;
    real  last_pd_rise  = -1.0;

    baritone_ctrl #(.READY_EDGES(READY_EDGES)) dut (
        .clk(clk), .pd(pd), .chop(chop), .clk_gated(clk_gated),
        .rst(rst), .pda(pda), .hold(hold), .ready(ready)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s (pd=%b edges=%0d pda=%b hold=%b rst=%b ready=%b chop=%b clk_gated=%b)",
                 $realtime, what, pd, edges, pda, hold, rst, ready, chop, clk_gated);
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    // Reference sequence
    // edges counts CLK rising edges since PD fell, falls the CLK falling
    // edges on which the gated clock was running.
    always @(posedge pd) begin
        last_pd_rise = $realtime;
        armed <= 1'b1;
    end

    always @(negedge pd) begin
        edges = 0;
        falls = 0;
    end

    always @(posedge clk) begin
        last_clk_edge = $realtime;
        if (!pd) edges++;
        #(SETTLE);
        if (armed) check_levels();
    end

    always @(negedge clk) begin
        last_clk_edge = $realtime;
        if (!pd && edges >= 3) falls++;
        #(SETTLE);
        if (armed) check_levels();
    end

    // Middle of each half period
    always @(posedge clk) begin
        #(PERIOD / 4.0);
        if (armed) begin
            expect_bit("clk_gated (high half)", clk_gated, !pd && edges >= 3);
        end
    end

    always @(negedge clk) begin
        #(PERIOD / 4.0);
        if (armed) expect_bit("clk_gated (low half)", clk_gated, 1'b0);
    end

    task automatic check_levels();
        logic [5:0] outputs;
        outputs = {chop, clk_gated, rst, pda, hold, ready};
        checks++;
        if ($isunknown(outputs)) fail("unknown output");
        if (pd) begin
            expect_bit("pda in PD",       pda,       1'b1);
            expect_bit("hold in PD",      hold,      1'b1);
            expect_bit("rst in PD",       rst,       1'b1);
            expect_bit("ready in PD",     ready,     1'b0);
            expect_bit("chop in PD",      chop,      1'b0);
            expect_bit("clk_gated in PD", clk_gated, 1'b0);
        end else begin
            expect_bit("pda",   pda,   edges < 2);
            expect_bit("hold",  hold,  edges < 4);
            expect_bit("rst",   rst,   edges < 4);
            expect_bit("ready", ready, edges >= READY_EDGES);
            expect_bit("chop",  chop,  falls[0]);
        end
    endtask

    // Edge monitors
    // Every gated clock edge must sit on a CLK edge, or on PD rising for the
    // last fall, so a runt or an extra pulse is caught.
    always @(clk_gated) begin
        if (armed && $realtime > 0.0) begin
            checks++;
            if (clk_gated === 1'b1 && ($realtime != last_clk_edge || clk !== 1'b1))
                fail("gated clock rises away from a CLK rising edge");
            if (clk_gated === 1'b0 && $realtime != last_clk_edge && $realtime != last_pd_rise)
                fail("gated clock falls away from a CLK edge and PD");
        end
    end

    always @(chop) begin
        if (armed && pd && chop !== 1'b0) fail("chop moves in PD");
        if (armed && !pd && edges < 3)    fail("chop moves before the gated clock starts");
    end

    // hold rises only with PD and falls only on the fourth CLK rising edge.
    always @(hold) begin
        if (armed && $realtime > 0.0) begin
            checks++;
            if (hold === 1'b1 && $realtime != last_pd_rise)
                fail("hold rises away from PD rising");
            if (hold === 1'b0 && (pd || edges != 4 || $realtime != last_clk_edge || clk !== 1'b1))
                fail("hold falls away from the fourth CLK rising edge");
            if (hold !== 1'b0 && hold !== 1'b1)
                fail("hold unknown");
        end
    end

    always @(ready) begin
        if (armed && ready === 1'b1 && (pd || edges < READY_EDGES))
            fail("ready rises early");
    end

    // Stimulus
    task automatic wait_periods(input real count);
        #(count * PERIOD);
    endtask

    initial begin
        // Start with PD low, then a PD pulse across a rising edge
        wait_periods(5.3);
        pd = 1'b1;
        wait_periods(1.9);
        pd = 1'b0;
        wait_periods(READY_EDGES + 6.0);

        // PD asserted while CLK is high, released while CLK is high
        wait_periods(0.05);
        pd = 1'b1;
        wait_periods(3.1);
        pd = 1'b0;
        wait_periods(READY_EDGES + 5.2);

        // PD pulse shorter than a period, then an early reassertion
        pd = 1'b1;
        wait_periods(0.3);
        pd = 1'b0;
        wait_periods(9.0);
        pd = 1'b1;
        wait_periods(2.0);
        pd = 1'b0;
        wait_periods(READY_EDGES + 4.0);

        if (checks < 500) fail($sformatf("only %0d checks made", checks));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
