// ----------------------------------------------------------------------------
// tb_model_power.sv  power-down and wake-up testbench of the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Checks on one model instance
// ----------------------------------------------------------------------------
// Nothing is checked before the first PD high, because ctrl is unknown until
// PD has cleared it. In PD every CLK edge is checked once the first rising
// edge has passed.

module power_monitor #(
    parameter      LABEL       = "model",
    parameter int  READY_EDGES = 10,
    parameter int  WINDOW      = 38,
    parameter int  FINAL       = 8,
    parameter real TOLERANCE   = 10.0e-3
) (
    input  logic     clk,
    input  logic     pd,
    input  logic     ready,
    input  logic     chop,
    input  logic     hold,
    input  wire real outp,
    input  wire real outn,
    input  wire real vcm,
    output int       failures
);

    localparam real SETTLE    = 5.0;
    localparam real RECORD_AT = 1000.0;

    bit   pd_seen  = 1'b0;
    bit   awake    = 1'b0;
    logic chop_pd;
    int   edges;
    int   count;
    real  common      [0:WINDOW-1];
    real  differential[0:WINDOW-1];

    initial failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s %0t ns: %s (pd=%b edges=%0d ready=%b chop=%b hold=%b outp=%.6f outn=%.6f)",
                 LABEL, $realtime, what, pd, edges, ready, chop, hold, outp, outn);
    endtask

    task automatic check_pd();
        if (ready !== 1'b0) fail("READY not low in PD");
        if (hold !== 1'b1) fail("hold not high in PD");
        if (chop !== 1'b0 && chop !== 1'b1) fail("chop unknown in PD");
        else if (chop !== chop_pd) fail("chop moved in PD");
        if (outp - vcm > 1.0e-9 || vcm - outp > 1.0e-9) fail("OUTP not at VCM in PD");
        if (outn - vcm > 1.0e-9 || vcm - outn > 1.0e-9) fail("OUTN not at VCM in PD");
    endtask

    // Wake-up record
    // The final values are the mean of the last FINAL periods, an even count
    // so that the chopper ripple cancels.
    task automatic judge_wake();
        real final_common, final_differential;
        int  settled;
        final_common       = 0.0;
        final_differential = 0.0;
        for (int i = WINDOW - FINAL; i < WINDOW; i++) begin
            final_common       += common[i] / FINAL;
            final_differential += differential[i] / FINAL;
        end

        settled = 0;
        for (int i = 0; i < WINDOW; i++) begin
            if (common[i] - final_common > TOLERANCE || final_common - common[i] > TOLERANCE ||
                differential[i] - final_differential > TOLERANCE ||
                final_differential - differential[i] > TOLERANCE)
                settled = i + 2;
        end

        // Sample i is taken in the period that starts at rising edge i + 1.
        if (settled > WINDOW - FINAL)
            fail("outputs still moving in the final periods of the wake-up record");
        if (settled > READY_EDGES)
            fail($sformatf("outputs settle at edge %0d, after READY at edge %0d",
                           settled, READY_EDGES));
        $display("%s wake-up: settled by edge %0d, READY at edge %0d, final %.4f V CM, %.4f V DM",
                 LABEL, settled, READY_EDGES, final_common, final_differential);
    endtask

    // PD rising
    always @(posedge pd) begin
        if (awake && count < WINDOW) fail("PD rose before the wake-up record ended");
        awake   = 1'b0;
        pd_seen = 1'b1;
        #(SETTLE);
        chop_pd = chop;
        if (chop !== 1'b0) fail("chop not cleared by PD");
        check_pd();
    end

    // PD falling
    always @(negedge pd) begin
        if (pd_seen) begin
            awake = 1'b1;
            edges = 0;
            count = 0;
        end
    end

    always @(posedge clk) begin
        if (pd === 1'b1) begin
            if (!pd_seen) begin
                pd_seen = 1'b1;
                #(SETTLE);
                chop_pd = chop;
            end else begin
                #(SETTLE);
            end
            check_pd();
        end else if (awake) begin
            edges++;
            #(SETTLE);
            if (hold !== (edges < 4))
                fail("hold not high up to the fourth edge and low after it");
            if (ready !== 1'b0 && ready !== 1'b1)
                fail("READY unknown");
            else if (edges < READY_EDGES && ready !== 1'b0)
                fail("READY high early");
            else if (edges >= READY_EDGES && ready !== 1'b1)
                fail("READY not high");

            #(RECORD_AT - SETTLE);
            if (awake && count < WINDOW) begin
                common[count]       = 0.5 * (outp + outn);
                differential[count] = outp - outn;
                count++;
                if (count == WINDOW) judge_wake();
            end
        end
    end

    always @(negedge clk) begin
        if (pd === 1'b1 && pd_seen) begin
            #(SETTLE);
            check_pd();
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Testbench
// ----------------------------------------------------------------------------
// first starts in PD from time zero, wakes with quiet inputs, then runs with
// a full-scale 1 kHz tone, which is removed as PD rises again. second starts
// with PD low and gets one PD pulse.

module tb_model_power;

    localparam real PERIOD      = 3906.25;
    localparam real VCM_LEVEL   = 1.5;
    localparam real TONE_HZ     = 1.0e3;
    localparam real TONE_PEAK   = 1.4142;
    localparam real PI          = 3.14159265358979;
    localparam int  READY_EDGES = 10;

    logic clk       = 1'b0;
    logic pd_first  = 1'b1;
    logic pd_second = 1'b0;
    bit   tone_on   = 1'b0;
    real  inp_first, inn_first, inp_second, inn_second, vcm;
    real  outp_first, outn_first, outp_second, outn_second;
    logic ready_first, ready_second;
    int   failures_first, failures_second;
    real  peak_active = 0.0;
    int   failures;

    baritone_model #(
`include "model_params.svh"
    ) first (
        .inp(inp_first), .inn(inn_first), .vcm(vcm), .clk(clk), .pd(pd_first),
        .outp(outp_first), .outn(outn_first), .ready(ready_first)
    );

    baritone_model #(
`include "model_params.svh"
    ) second (
        .inp(inp_second), .inn(inn_second), .vcm(vcm), .clk(clk), .pd(pd_second),
        .outp(outp_second), .outn(outn_second), .ready(ready_second)
    );

    power_monitor #(.LABEL("first"), .READY_EDGES(READY_EDGES)) monitor_first (
        .clk(clk), .pd(pd_first), .ready(ready_first), .chop(first.chop), .hold(first.hold),
        .outp(outp_first), .outn(outn_first), .vcm(vcm), .failures(failures_first)
    );

    power_monitor #(.LABEL("second"), .READY_EDGES(READY_EDGES)) monitor_second (
        .clk(clk), .pd(pd_second), .ready(ready_second), .chop(second.chop), .hold(second.hold),
        .outp(outp_second), .outn(outn_second), .vcm(vcm), .failures(failures_second)
    );

    task automatic drive_inputs();
        real v;
        v = tone_on ? TONE_PEAK * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9) : 0.0;
        vcm        = VCM_LEVEL;
        inp_first  = VCM_LEVEL + 0.5 * v;
        inn_first  = VCM_LEVEL - 0.5 * v;
        inp_second = VCM_LEVEL;
        inn_second = VCM_LEVEL;
    endtask

    initial drive_inputs();

    always begin
        #(PERIOD / 2.0);
        clk = ~clk;
        drive_inputs();
    end

    // Differential peak while the tone runs
    always @(posedge clk)
        if (tone_on && !pd_first) begin
            if (outp_first - outn_first > peak_active) peak_active = outp_first - outn_first;
            if (outn_first - outp_first > peak_active) peak_active = outn_first - outp_first;
        end

    // PD sequences
    initial begin
        #20000.0  pd_first = 1'b0;
        #160000.0 tone_on  = 1'b1;
        #200000.0 pd_first = 1'b1;
        tone_on = 1'b0;
        drive_inputs();
        #20000.0  pd_first = 1'b0;
    end

    initial begin
        #40000.0 pd_second = 1'b1;
        #20000.0 pd_second = 1'b0;
    end

    // The READY checks need ctrl's edge count, so a parameter file that sets
    // another one is refused.
    initial begin
        if (first.READY_EDGES != READY_EDGES)
            $fatal(1, "the parameter file sets READY_EDGES to %0d", first.READY_EDGES);
        #560000.0;

        failures = failures_first + failures_second;
        if (monitor_first.count != monitor_first.WINDOW ||
            monitor_second.count != monitor_second.WINDOW) begin
            failures++;
            $display("FAIL a wake-up record is incomplete");
        end
        if (peak_active < 1.0) begin
            failures++;
            $display("FAIL differential peak with the tone is %.3f V, not above 1 V", peak_active);
        end
        $display("first active: differential peak %.3f V before PD", peak_active);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
