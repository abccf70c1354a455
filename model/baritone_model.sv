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
    parameter string OUTPUT_GAIN = "-2.0 1.0 2.0 1.0",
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
    localparam real PI         = 3.14159265358979;
    localparam real T_PHASE    = 0.5 / 256.0e3;
    localparam int  MAX_POINTS = 256;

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

    // Output gain table
    real gain_level[0:MAX_POINTS-1];
    real gain_share[0:MAX_POINTS-1];
    real gain_drive[0:MAX_POINTS-1];
    real gain_words[0:2*MAX_POINTS-1];
    int  gain_points;

    baritone_ctrl #(.READY_EDGES(READY_EDGES)) ctrl (
        .clk(clk), .pd(pd), .chop(chop), .clk_gated(clk_gated),
        .rst(rst), .pda(pda), .hold(hold), .ready(ready)
    );

    // ------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------
    // OUTPUT_GAIN holds pairs of differential output (V, rising) and the
    // op-amp's incremental gain there as a share of A0, linear between pairs.
    // The output v is reached at the drive u = A0 v_id with du/dv = 1 / share,
    // so the drive is the integral of 1 / share from zero output. Past either
    // end of the table the output stays at the end level and has no gain,
    // which can only overstate the distortion.

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int segment(input real v);
        int low, high, middle;
        low  = 0;
        high = gain_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (v >= gain_level[middle]) low  = middle;
            else                         high = middle;
        end
        return low;
    endfunction

    function automatic real share_at(input real v);
        int i;
        i = segment(v);
        return gain_share[i] + (gain_share[i + 1] - gain_share[i])
               * (v - gain_level[i]) / (gain_level[i + 1] - gain_level[i]);
    endfunction

    // Integral of 1 / share from the start of segment i to v. A nearly flat
    // segment takes the series, since the logarithm would lose its digits.
    function automatic real drive_step(input int i, input real v);
        real slope, rise;
        slope = (gain_share[i + 1] - gain_share[i]) / (gain_level[i + 1] - gain_level[i]);
        rise  = slope * (v - gain_level[i]) / gain_share[i];
        if (magnitude(rise) < 1.0e-6)
            return (v - gain_level[i]) / gain_share[i] * (1.0 - rise / 2.0 + rise * rise / 3.0);
        return $ln(1.0 + rise) / slope;
    endfunction

    function automatic real drive_at(input real v);
        int i;
        i = segment(v);
        return gain_drive[i] + drive_step(i, v);
    endfunction

    task automatic read_gain_table();
        string rest;
        real   value, zero;
        int    count, position;

        count = 0;
        rest  = OUTPUT_GAIN;
        while (rest.len() > 0) begin
            position = 0;
            while (position < rest.len() && rest[position] == " ") position++;
            if (position == rest.len()) break;
            if ($sscanf(rest.substr(position, rest.len() - 1), "%f", value) != 1)
                $fatal(1, "baritone_model: OUTPUT_GAIN holds a word that is not a number");
            if (count == 2 * MAX_POINTS)
                $fatal(1, "baritone_model: OUTPUT_GAIN holds more than %0d points", MAX_POINTS);
            gain_words[count] = value;
            count++;
            while (position < rest.len() && rest[position] != " ") position++;
            rest = rest.substr(position, rest.len() - 1);
        end

        if (count % 2 != 0 || count < 4)
            $fatal(1, "baritone_model: OUTPUT_GAIN needs pairs of level and share, two at least");
        gain_points = count / 2;
        for (int i = 0; i < gain_points; i++) begin
            gain_level[i] = gain_words[2 * i];
            gain_share[i] = gain_words[2 * i + 1];
            if (gain_share[i] <= 0.0)
                $fatal(1, "baritone_model: OUTPUT_GAIN share %g at %g V is not positive",
                       gain_share[i], gain_level[i]);
            if (i > 0 && gain_level[i] <= gain_level[i - 1])
                $fatal(1, "baritone_model: OUTPUT_GAIN levels do not rise at %g V", gain_level[i]);
        end
        if (gain_level[0] >= 0.0 || gain_level[gain_points - 1] <= 0.0)
            $fatal(1, "baritone_model: OUTPUT_GAIN does not span zero output");

        gain_drive[0] = 0.0;
        for (int i = 0; i < gain_points - 1; i++)
            gain_drive[i + 1] = gain_drive[i] + drive_step(i, gain_level[i + 1]);
        zero = drive_at(0.0);
        for (int i = 0; i < gain_points; i++)
            gain_drive[i] = gain_drive[i] - zero;
    endtask

    // ------------------------------------------------------------------------
    // Op-amp equilibrium
    // ------------------------------------------------------------------------
    // Charge conservation at each summing junction gives
    //   (CI + CS) v_sj - CI v_out = Q
    // and the op-amp sets the differential output v from its drive
    // u(v) = A0 v_id, with v_id = v_sjn - v_sjp + v_os, about the common
    // mode that the CMFB holds. Eliminating the junctions leaves
    //   H(v) = u(v) / A0 + beta v - (Q_n - Q_p) / (CI + CS) - v_os
    // with beta = CI / (CI + CS). H rises monotonically in v and is solved by
    // bracketed Newton steps within the table.

    task automatic equilibrium(input real charge_p, input real charge_n, input real cap,
                               input real load, input real bias, input real offset,
                               output real settled_p, output real settled_n);
        real beta, target, first, last, low, high, v, h, slope, step;
        beta   = cap / (cap + load);
        target = (charge_n - charge_p) / (cap + load) + offset;
        first  = gain_level[0];
        last   = gain_level[gain_points - 1];

        if (drive_at(last) / A0 + beta * last <= target) begin
            v = last;
        end else if (drive_at(first) / A0 + beta * first >= target) begin
            v = first;
        end else begin
            low  = first;
            high = last;
            v    = target / (1.0 / A0 + beta);
            if (!(v > low && v < high)) v = 0.5 * (low + high);
            for (int iteration = 0; iteration < 400; iteration++) begin
                h     = drive_at(v) / A0 + beta * v - target;
                slope = 1.0 / (A0 * share_at(v)) + beta;
                if (h > 0.0) high = v;
                else         low  = v;
                if (magnitude(h) < 1.0e-14 || high - low < 1.0e-15 * (last - first))
                    break;
                step = v - h / slope;
                v = (step > low && step < high) ? step : 0.5 * (low + high);
            end
        end

        settled_p = bias + 0.5 * v;
        settled_n = bias - 0.5 * v;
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
        read_gain_table();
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
                drive[k] = vcm + CM_RELEASE;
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
