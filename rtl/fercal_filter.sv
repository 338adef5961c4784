// Correction filter. Once the sequencer has registered d12, the filter runs the inverse residue
// map from x_13 = 0 back to x_1, two steps a clock on six multiply-adds, and rounds x_1 to the
// 10-bit output code six clocks after d12. The recursion is Q2.12 and saturates, the Horner
// terms and coefficients are Q1.15, and every addition rides in a multiplier's carry-save sum.
// For the LMS engine the same chain runs one reverse step a clock (half the slope, P_k times
// it, and P_k*x, P_k*x^2/2 and P_k*x^3/2 with the last summed), and the first one is lent.
`timescale 1ns/1ps

module fercal_filter
    import fercal_pkg::*;
(
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic [4:0][15:0]          coefficients,
    input  logic [23:0]               decisions,
    input  logic                      start,
    input  logic                      reverse,
    input  logic signed [13:0]        reverse_x,
    input  logic signed [15:0]        slope_product,
    input  logic signed [18:0]        cubic_sum,
    input  logic                      lend,
    input  logic signed [15:0]        lend_a,
    input  logic signed [13:0]        lend_b,
    output logic [5:0][29:0]          product,
    output logic [23:0]               held,
    output logic [2:0]                pass,
    output logic signed [13:0]        x_in,
    output logic signed [13:0]        x_mid,
    output logic signed [13:0]        x_out,
    output logic signed [13:0]        x_first,
    output logic [9:0]                code,
    output logic                      code_valid
);

    localparam int LAST = 5;

    logic signed [15:0] alpha1, alpha2, alpha3, beta, gamma;
    logic signed [13:0] x;
    logic               idle;

    assign alpha1 = coefficients[ALPHA1];
    assign alpha2 = coefficients[ALPHA2];
    assign alpha3 = coefficients[ALPHA3];
    assign beta   = coefficients[BETA];
    assign gamma  = coefficients[GAMMA];

    // (d - 1)*beta - gamma in Q1.15, plus the four LSBs that round the shift to Q2.12. They are
    // registered, because x_12 is one of them and heads the chain. A coefficient written in
    // the clock before a filter start is therefore seen by x_12 one clock later than by the
    // other steps.
    logic signed [16:0] offset_zero, offset_up, offset_down;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            offset_zero <= '0;
            offset_up   <= '0;
            offset_down <= '0;
        end else begin
            offset_zero <= 17'sd4 - 17'(gamma);
            offset_up   <= 17'sd4 - 17'(gamma) + 17'(beta);
            offset_down <= 17'sd4 - 17'(gamma) - 17'(beta);
        end

    function automatic logic signed [16:0] offset(input logic [1:0] pair,
                                                  input logic signed [16:0] up, zero, down);
        case (step_of(pair))
            2'sd1:   return up;
            -2'sd1:  return down;
            default: return zero;
        endcase
    endfunction

    // decisions of the two steps of this clock
    function automatic logic [3:0] pairs_of(input logic [2:0] index, input logic [23:0] live,
                                            input logic [23:0] kept);
        case (index)
            3'd0:    return live[21:18];
            3'd1:    return kept[17:14];
            3'd2:    return kept[13:10];
            3'd3:    return kept[9:6];
            3'd4:    return kept[5:2];
            3'd5:    return {kept[1:0], 2'b01};
            default: return 4'b0101;
        endcase
    endfunction

    logic [1:0] first_pair, second_pair;

    assign {first_pair, second_pair} = pairs_of(pass, decisions, held);

    // Addends of the Q3.27 sums: a Q1.15 term with the half LSB that rounds it back to Q1.15,
    // and an offset, which carries its own rounding
    function automatic logic signed [29:0] term(input logic signed [15:0] value);
        return {value[15], value[15], value, 12'h800};
    endfunction

    function automatic logic signed [29:0] aligned(input logic signed [16:0] value);
        return {value[16], value, 12'h000};
    endfunction

    localparam logic signed [29:0] ROUND = 30'sh800;

    // Q1.15 and Q2.12 results of the sums. Only x saturates: the Horner terms stay within
    // Q1.15 for any map a stage can have, and a saturation there would lengthen the chain.
    function automatic logic signed [15:0] high(input logic signed [29:0] sum);
        return sum[27:12];
    endfunction

    function automatic logic signed [13:0] next_x(input logic signed [29:0] sum);
        return saturate14(20'(sum >>> 15));
    endfunction

    // x_12 needs no product, because x_13 = 0
    logic signed [16:0] offset_last;
    logic signed [13:0] x_start, x_step, x_second;

    assign offset_last = offset(decisions[23:22], offset_up, offset_zero, offset_down);
    assign x_start     = 14'(offset_last >>> 3);
    assign x_in        = idle ? x_start : x;
    assign x_step      = reverse ? reverse_x : x_in;

    // In a reverse step the first multiplier takes 1.5*alpha3, so it gives half of
    // 2*alpha2 + 3*alpha3*x, and the second adds alpha1/2, so it gives half the slope.
    logic signed [15:0] alpha3_reverse, alpha1_reverse;

    assign alpha3_reverse = saturate16(24'(alpha3) + 24'(alpha3 >>> 1));
    assign alpha1_reverse = alpha1 >>> 1;

    // the chain: x_step to x_mid, then x_mid to x_out
    logic signed [29:0] p [6];
    logic signed [15:0] horner_first, sum_first, horner_second, sum_second;

    assign horner_first  = high(p[0]);
    assign sum_first     = high(p[1]);
    assign x_mid         = next_x(p[2]);
    assign x_second      = reverse ? reverse_x : x_mid;
    assign horner_second = high(p[3]);
    assign sum_second    = high(p[4]);
    assign x_out         = next_x(p[5]);

    fercal_mul #(.DROP(8)) unit0 (
        .a (lend ? lend_a : reverse ? alpha3_reverse : alpha3),
        .b (lend ? lend_b : x_step),
        .c (lend ? 30'sd0 : term(alpha2)),
        .p (p[0])
    );

    fercal_mul #(.DROP(12)) unit1 (
        .a (horner_first),
        .b (x_step),
        .c (term(reverse ? alpha1_reverse : alpha1)),
        .p (p[1])
    );

    fercal_mul #(.DROP(12)) unit2 (
        .a (sum_first),
        .b (reverse ? slope_product[15:2] : x_step),
        .c (reverse ? ROUND : aligned(offset(first_pair, offset_up, offset_zero, offset_down))),
        .p (p[2])
    );

    fercal_mul #(.DROP(12)) unit3 (
        .a (reverse ? slope_product : alpha3),
        .b (x_second),
        .c (reverse ? ROUND : term(alpha2)),
        .p (p[3])
    );

    fercal_mul #(.DROP(12)) unit4 (
        .a (horner_second),
        .b (x_second),
        .c (reverse ? ROUND : term(alpha1)),
        .p (p[4])
    );

    fercal_mul #(.DROP(12)) unit5 (
        .a (sum_second),
        .b (x_second),
        .c (reverse ? {cubic_sum, 11'd0}
                    : aligned(offset(second_pair, offset_up, offset_zero, offset_down))),
        .p (p[5])
    );

    for (genvar i = 0; i < 6; i++) begin : products
        assign product[i] = p[i];
    end

    // Output code round((x_1 + 1)*512), clipped, from x_1 in Q2.15 before its rounding to
    // Q2.12. From Q2.12 an eighth of all values would tie and round up.
    function automatic logic [9:0] code_of(input logic signed [29:0] sum);
        logic signed [18:0] scaled;

        scaled = (19'(sum >>> 12) - 19'sd4 + 19'sd32768 + 19'sd32) >>> 6;
        if (scaled < 0)
            return 10'd0;
        if (scaled > 19'sd1023)
            return 10'd1023;
        return scaled[9:0];
    endfunction

    // Pass 0 is idle, or the first clock when start is high. idle repeats pass == 0 in a flop
    // of its own, because it selects the head of the chain.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pass       <= '0;
            idle       <= 1'b1;
            x          <= '0;
            held       <= '0;
            code       <= '0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= 1'b0;
            if (pass == 0) begin
                if (start) begin
                    pass <= 3'd1;
                    idle <= 1'b0;
                    x    <= x_out;
                    held <= decisions;
                end
            end else if (pass == LAST) begin
                pass       <= '0;
                idle       <= 1'b1;
                x          <= x_mid;
                code       <= code_of(p[2]);
                code_valid <= 1'b1;
            end else begin
                pass <= pass + 3'd1;
                x    <= x_out;
            end
        end

    assign x_first = x;

endmodule
