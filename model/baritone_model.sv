// ----------------------------------------------------------------------------
// baritone_model.sv  real-number model of the filter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// CM_RELEASE is the output common-mode error that the CMFB starts from when
// rst falls, taken at its budget.
module baritone_model #(
    parameter real CI1         = 5.647865e-12,
    parameter real CI2         = 9.236272e-12,
    parameter real CI3         = 5.939383e-12,
    parameter real C_IN1       = 6.066484e-13,
    parameter real C_11        = 4.499998e-13,
    parameter real C_21        = 4.521805e-13,
    parameter real C_12        = 6.787519e-13,
    parameter real C_32        = 4.499998e-13,
    parameter real C_23        = 6.599964e-13,
    parameter real C_33        = 4.499998e-13,
    parameter real A0          = 3162.3,
    parameter real GBW_HZ      = 5.0e6,
    parameter real VOUT_LOW    = 0.5,
    parameter real VOUT_HIGH   = 2.5,
    parameter real VOS         = 1.0e-3,
    parameter real CMFB_SHARE  = 0.4,
    parameter real CM_RELEASE  = 75.0e-3,
    parameter int  READY_EDGES = 10
) (
    input  wire real inp,
    input  wire real inn,
    input  wire real vcm,
    input  logic     clk,
    input  logic     pd,
    output real      outp,
    output real      outn,
    output logic     ready
);

    // The non-overlap gap is left out of the phase time.
    localparam real PI       = 3.14159265358979;
    localparam real T_PHASE  = 0.5 / 256.0e3;
    localparam real CENTER   = 0.5 * (VOUT_HIGH + VOUT_LOW);
    localparam real HALF     = 0.5 * (VOUT_HIGH - VOUT_LOW);

    logic chop, clk_gated, rst, pda, hold;
    logic chop_applied = 1'b0;
    int   steps        = 0;

    // Integrator state, index 0 to 2 for int1 to int3
    real ci        [0:2];
    real branch_sum[0:2];
    real feedback  [0:2];
    real tau       [0:2];
    real residue   [0:2];
    real residue_hold;
    real out_p     [0:2];
    real out_n     [0:2];
    real sj_p      [0:2];
    real sj_n      [0:2];
    real drive     [0:2];

    baritone_ctrl #(.READY_EDGES(READY_EDGES)) ctrl (
        .clk(clk), .pd(pd), .chop(chop), .clk_gated(clk_gated),
        .rst(rst), .pda(pda), .hold(hold), .ready(ready)
    );

    // ------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------
    // Each output follows its drive u with an incremental gain of
    // (1 - x^4)^(5/4), x being the output's share of the half range, so the
    // gain is flat near the centre and falls to zero at VOUT_LOW and VOUT_HIGH.

    function automatic real swing(input real u);
        real y;
        y = (u - CENTER) / HALF;
        return CENTER + HALF * y / ((1.0 + y ** 4) ** 0.25);
    endfunction

    function automatic real swing_slope(input real u);
        real y;
        y = (u - CENTER) / HALF;
        return (1.0 + y ** 4) ** (-1.25);
    endfunction

    function automatic real swing_inverse(input real v);
        real x;
        x = (v - CENTER) / HALF;
        if (x >= 1.0 || x <= -1.0)
            $fatal(1, "baritone_model: %g V lies outside VOUT_LOW to VOUT_HIGH", v);
        return CENTER + HALF * x / ((1.0 - x ** 4) ** 0.25);
    endfunction

    // ------------------------------------------------------------------------
    // Op-amp equilibrium
    // ------------------------------------------------------------------------
    // Charge conservation at each summing junction gives
    //   (CI + CS) v_sj - CI v_out = Q
    // and the op-amp sets v_outp = swing(drive + d), v_outn = swing(drive - d)
    // with d = A0 v_id / 2 and v_id = v_sjn - v_sjp + v_os. Eliminating the
    // junctions leaves
    //   G(d) = 2 d / A0 + beta (v_outp - v_outn) - (Q_n - Q_p) / (CI + CS) - v_os
    // with beta = CI / (CI + CS). G rises monotonically in d and is solved by
    // bracketed Newton steps.

    task automatic equilibrium(input real charge_p, input real charge_n, input real cap,
                               input real load, input real bias, input real offset,
                               output real settled_p, output real settled_n);
        real beta, target, bound, low, high, d, g, slope, step;
        beta   = cap / (cap + load);
        target = (charge_n - charge_p) / (cap + load) + offset;
        bound  = 0.5 * A0 * ((target < 0.0 ? -target : target) + 2.0 * beta * HALF);
        bound  = 1.01 * bound + 1.0e-9;
        low    = -bound;
        high   = bound;
        d      = target / (2.0 / A0 + 2.0 * beta);

        for (int iteration = 0; iteration < 400; iteration++) begin
            g     = 2.0 * d / A0 + beta * (swing(bias + d) - swing(bias - d)) - target;
            slope = 2.0 / A0 + beta * (swing_slope(bias + d) + swing_slope(bias - d));
            if (g > 0.0) high = d;
            else         low  = d;
            if ((g < 0.0 ? -g : g) < 1.0e-14 || high - low < 1.0e-15 * (1.0 + bound))
                break;
            step = d - g / slope;
            d = (step > low && step < high) ? step : 0.5 * (low + high);
        end

        settled_p = swing(bias + d);
        settled_n = swing(bias - d);
    endtask

    // ------------------------------------------------------------------------
    // One phase of one integrator
    // ------------------------------------------------------------------------
    // Q holds the charge of the integrating capacitor and, in the transfer
    // phase, the charge that the branches bring from their sampling phase.
    // The output moves from its old value toward the equilibrium by
    // 1 - exp(-t_phase / tau), and the summing junction follows from Q.

    task automatic integrate(input int k, input real sampled_p, input real sampled_n,
                             input bit transfer, input real offset);
        real load, charge_p, charge_n, settled_p, settled_n, left;
        load     = transfer ? branch_sum[k] : 0.0;
        charge_p = ci[k] * (sj_p[k] - out_p[k]) + (transfer ? sampled_p + load * vcm : 0.0);
        charge_n = ci[k] * (sj_n[k] - out_n[k]) + (transfer ? sampled_n + load * vcm : 0.0);
        equilibrium(charge_p, charge_n, ci[k], load, drive[k], offset, settled_p, settled_n);

        left     = transfer ? residue[k] : residue_hold;
        out_p[k] = settled_p + left * (out_p[k] - settled_p);
        out_n[k] = settled_n + left * (out_n[k] - settled_n);
        sj_p[k]  = (charge_p + ci[k] * out_p[k]) / (ci[k] + load);
        sj_n[k]  = (charge_n + ci[k] * out_n[k]) / (ci[k] + load);
    endtask

    // Top-plate charge of one branch half that sampled source against VCM.
    // A swapped branch is given the other half of its source.
    function automatic real sampled(input real cap, input real source);
        return cap * (vcm - source);
    endfunction

    task automatic clear();
        for (int k = 0; k < 3; k++) begin
            out_p[k] = vcm;
            out_n[k] = vcm;
            sj_p[k]  = vcm;
            sj_n[k]  = vcm;
        end
    endtask

    // ------------------------------------------------------------------------
    // Set-up
    // ------------------------------------------------------------------------

    initial begin
        ci[0] = CI1;
        ci[1] = CI2;
        ci[2] = CI3;
        branch_sum[0] = C_IN1 + C_11 + C_21;
        branch_sum[1] = C_12 + C_32;
        branch_sum[2] = C_23 + C_33;

        // Settling, the hold phase with CI alone on the junction
        for (int k = 0; k < 3; k++) begin
            feedback[k] = ci[k] / (ci[k] + branch_sum[k]);
            tau[k]      = 1.0 / (2.0 * PI * GBW_HZ * feedback[k]);
            residue[k]  = $exp(-T_PHASE / tau[k]);
        end
        residue_hold = $exp(-T_PHASE * 2.0 * PI * GBW_HZ);
    end

    // ------------------------------------------------------------------------
    // Phase stepping
    // ------------------------------------------------------------------------
    // P1 is the high half of the gated clock and P2 the low half. int2 takes
    // its charge on P1, int1 and int3 on P2, each from samples taken at the
    // end of the phase before. ctrl moves rst on the same edge, so each step
    // waits 1 ps to see it.

    always @(clk_gated) begin : phases
        real offset;
        real in1_p, in1_n, in2_p, in2_n, in3_p, in3_n;
        #0.001;

        if (rst !== 1'b0 || pda !== 1'b0) begin
            clear();
            for (int k = 0; k < 3; k++)
                drive[k] = swing_inverse(vcm + CM_RELEASE);
        end else if (clk_gated === 1'b1) begin
            // P1, chopper state taken over in the gap ahead of it
            chop_applied = chop;
            offset = (chop_applied === 1'b1) ? -VOS : VOS;

            // CMFB refresh
            for (int k = 0; k < 3; k++)
                drive[k] = drive[k] - CMFB_SHARE * (0.5 * (out_p[k] + out_n[k]) - vcm);

            in2_p = sampled(C_12, out_p[0]) + sampled(C_32, out_n[2]);
            in2_n = sampled(C_12, out_n[0]) + sampled(C_32, out_p[2]);

            integrate(1, in2_p, in2_n, 1'b1, offset);
            integrate(0, 0.0, 0.0, 1'b0, offset);
            integrate(2, 0.0, 0.0, 1'b0, offset);
        end else if (clk_gated === 1'b0) begin
            // P2
            offset = (chop_applied === 1'b1) ? -VOS : VOS;

            in1_p = sampled(C_IN1, inp) + sampled(C_11, out_n[0]) + sampled(C_21, out_n[1]);
            in1_n = sampled(C_IN1, inn) + sampled(C_11, out_p[0]) + sampled(C_21, out_p[1]);
            in3_p = sampled(C_23, out_p[1]) + sampled(C_33, out_n[2]);
            in3_n = sampled(C_23, out_n[1]) + sampled(C_33, out_p[2]);

            integrate(0, in1_p, in1_n, 1'b1, offset);
            integrate(2, in3_p, in3_n, 1'b1, offset);
            integrate(1, 0.0, 0.0, 1'b0, offset);
        end

        steps++;
    end

    // PD ties every output and summing junction to VCM at once.
    always @(pd or pda)
        if (pd === 1'b1 || pda === 1'b1) clear();

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------
    // PD, pda and rst tie the outputs to VCM, also while ctrl is still
    // unknown after a start with PD low.

    always @(pd or pda or rst or vcm or steps) begin
        if (pd !== 1'b0 || pda !== 1'b0 || rst !== 1'b0) begin
            outp = vcm;
            outn = vcm;
        end else begin
            outp = out_p[2];
            outn = out_n[2];
        end
    end

endmodule
