// ----------------------------------------------------------------------------
// tb_model_tones.sv  two-tone testbench of the filter model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model_tones;

    localparam real PERIOD    = 3906.25;
    localparam real PD_TIME   = 5000.0;
    localparam real VCM_LEVEL = 1.5;
    localparam real PI        = 3.14159265358979;
    localparam real RECORD_AT = 1000.0;

    real   f1 = 1.0e3;
    real   a1 = 0.0;
    real   f2 = 0.0;
    real   a2 = 0.0;
    int    periods = 200;
    string out_file = "tones.txt";

    real  inp, inn, vcm, outp, outn;
    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic ready;
    int   handle;

    // Icarus takes the include only on a line of its own.
    baritone_model #(
`include "model_params.svh"
    ) dut (
        .inp(inp), .inn(inn), .vcm(vcm), .clk(clk), .pd(pd),
        .outp(outp), .outn(outn), .ready(ready)
    );

    // Inputs are refreshed on every CLK edge, which is where the model
    // samples them.
    task automatic drive_inputs();
        real t, v;
        t   = $realtime * 1.0e-9;
        v   = a1 * $sin(2.0 * PI * f1 * t) + a2 * $sin(2.0 * PI * f2 * t);
        vcm = VCM_LEVEL;
        inp = VCM_LEVEL + 0.5 * v;
        inn = VCM_LEVEL - 0.5 * v;
    endtask

    initial begin
        #(PD_TIME);
        pd = 1'b0;
    end

    // Clock and record
    // Each line is taken 1 us into P1, where every output holds the value it
    // took on P2 plus the chopper step at the start of P1. Both delays are
    // whole picoseconds, so the record keeps exact step with the clock.
    initial begin
        void'($value$plusargs("f1=%f", f1));
        void'($value$plusargs("a1=%f", a1));
        void'($value$plusargs("f2=%f", f2));
        void'($value$plusargs("a2=%f", a2));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("out=%s", out_file));
        handle = $fopen(out_file, "w");
        if (handle == 0) $fatal(1, "cannot open %s", out_file);
        drive_inputs();

        repeat (periods) begin
            #(PERIOD / 2.0);
            clk = 1'b1;
            drive_inputs();
            #(RECORD_AT);
            $fdisplay(handle, "%.12e %.12e %.12e", $realtime * 1.0e-9, outp, outn);
            #(PERIOD / 2.0 - RECORD_AT);
            clk = 1'b0;
            drive_inputs();
        end
        $fclose(handle);
        $finish(0);
    end

endmodule
