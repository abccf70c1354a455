// ----------------------------------------------------------------------------
// baritone_ctrl.sv  clock gating, chopper and power-down sequencing
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module baritone_ctrl #(
    parameter int READY_EDGES = 10
) (
    input  logic clk,
    input  logic pd,
    output logic chop,
    output logic clk_gated,
    output logic rst,
    output logic pda,
    output logic hold,
    output logic ready
);

    localparam int RELEASE_EDGES = 2;
    localparam int HOLD_EDGES    = 4;
    localparam int RESET_EDGES   = 4;
    localparam int COUNT_TOP     = READY_EDGES - RELEASE_EDGES;
    localparam int COUNT_WIDTH   = $clog2(COUNT_TOP + 1);

    logic [1:0]             sync;
    logic                   enable;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;

    // PD synchronizer
    // With the enable stage below, these are the only flops clocked in PD.
    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b11;
        else    sync <= {sync[0], 1'b0};

    assign pda = sync[1];

    // Clock gate
    // The enable changes only while clk is low, so the gated clock starts
    // with a whole high half one edge after pda falls. PD clears it at once.
    always_ff @(negedge clk or posedge pd)
        if (pd) enable <= 1'b0;
        else    enable <= ~pda;

    assign clk_gated = clk & enable;

    // Edge counter after pda release
    // count holds the CLK rising edges since PD fell, less RELEASE_EDGES.
    // hold ties the op-amp driver gates to their stage-1 common mode from
    // pda until rst falls. Released one edge earlier, each op-amp amplified
    // its own offset into the reset switches for a period.
    assign count_next = (count == COUNT_TOP[COUNT_WIDTH-1:0]) ? count : count + 1'b1;

    always_ff @(posedge clk_gated or posedge pda)
        if (pda) begin
            count <= '0;
            rst   <= 1'b1;
            hold  <= 1'b1;
            ready <= 1'b0;
        end else begin
            count <= count_next;
            rst   <= (count_next + RELEASE_EDGES) < RESET_EDGES;
            hold  <= (count_next + RELEASE_EDGES) < HOLD_EDGES;
            ready <= (count_next + RELEASE_EDGES) >= READY_EDGES;
        end

    // Chopper state
    // It toggles on the falling edge, half a period ahead of its capture in
    // the VDD domain at the fall of P2.
    always_ff @(negedge clk_gated or posedge pda)
        if (pda) chop <= 1'b0;
        else     chop <= ~chop;

endmodule
