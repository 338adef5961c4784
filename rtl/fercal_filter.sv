// Correction filter. Once the sequencer has registered d12, the filter runs the inverse residue
// map from x_13 = 0 back to x_1, two steps a clock on six multipliers, and rounds x_1 to the
// 10-bit output code six clocks after d12. The recursion is Q2.12 and saturates, the Horner
// terms and coefficients are Q1.15. For the LMS engine the same datapath runs one reverse
// step a clock (slope and the gradient terms of one x_k), and the last multiplier is lent.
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

    assign alpha1 = coefficients[ALPHA1];
    assign alpha2 = coefficients[ALPHA2];
    assign alpha3 = coefficients[ALPHA3];
    assign beta   = coefficients[BETA];
    assign gamma  = coefficients[GAMMA];

    // (d - 1)*beta - gamma in Q1.15, plus the four LSBs that round the shift to Q2.12
    logic signed [16:0] offset_zero, offset_up, offset_down;

    assign offset_zero = 17'sd4 - 17'(gamma);
    assign offset_up   = offset_zero + 17'(beta);
    assign offset_down = offset_zero - 17'(beta);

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

    // Horner term a + product in Q1.15 from a Q3.27 product, rounded
    function automatic logic signed [15:0] horner(input logic signed [29:0] product,
                                                  input logic signed [15:0] addend);
        logic signed [18:0] sum;

        sum = 19'(product >>> 11) + 19'(signed'({addend, 1'b1}));
        return saturate16(24'(sum >>> 1));
    endfunction

    // next x in Q2.12 from a Q3.27 product and an offset that carries its rounding
    function automatic logic signed [13:0] next_x(input logic signed [29:0] product,
                                                  input logic signed [16:0] addend);
        logic signed [17:0] sum;

        sum = 18'(product >>> 12) + 18'(addend);
        return saturate14(20'(sum >>> 3));
    endfunction

    // x_12 needs no product, because x_13 = 0
    logic signed [16:0] offset_last;
    logic signed [13:0] x_start, x_step;

    assign offset_last = offset(decisions[23:22], offset_up, offset_zero, offset_down);
    assign x_start     = 14'(offset_last >>> 3);
    assign x_in        = (pass == 0) ? x_start : x;

    // first step: x_step to x_mid, or in a reverse step the slope and P_k*slope
    logic signed [29:0] p [6];
    logic signed [15:0] horner_first, slope_term, sum_first, horner_second, sum_second;
    logic signed [13:0] x_second;
    logic signed [17:0] cubic;

    assign x_step       = reverse ? reverse_x : x_in;
    assign horner_first = horner(p[0], alpha2);
    assign cubic        = 18'(p[0] >>> 12);
    assign slope_term   = saturate16(24'(alpha2) + 24'(alpha2) + 24'(cubic) + 24'(cubic <<< 1));
    assign sum_first    = horner(p[1], alpha1);
    assign x_mid        = next_x(p[2], offset(first_pair, offset_up, offset_zero, offset_down));

    // second step: x_mid to x_out, or in a reverse step P_k*x, P_k*x^2/2 and P_k*x^3/2
    assign x_second      = reverse ? reverse_x : x_mid;
    assign horner_second = horner(p[3], reverse ? 16'sd0 : alpha2);
    assign sum_second    = horner(p[4], reverse ? 16'sd0 : alpha1);
    assign x_out         = next_x(p[5], offset(second_pair, offset_up, offset_zero, offset_down));

    // Multipliers. The recoded side is x everywhere but in the slope product, and only the
    // last one is lent whole.
    fercal_mul #(.DROP(12)) unit0 (
        .a (alpha3),
        .b (x_step),
        .p (p[0])
    );

    fercal_mul #(.DROP(12)) unit1 (
        .a (reverse ? slope_term : horner_first),
        .b (x_step),
        .p (p[1])
    );

    fercal_mul #(.DROP(12)) unit2 (
        .a (sum_first),
        .b (reverse ? slope_product[15:2] : x_step),
        .p (p[2])
    );

    fercal_mul #(.DROP(12)) unit3 (
        .a (reverse ? slope_product : alpha3),
        .b (x_second),
        .p (p[3])
    );

    fercal_mul #(.DROP(12)) unit4 (
        .a (horner_second),
        .b (x_second),
        .p (p[4])
    );

    fercal_mul #(.DROP(8)) unit5 (
        .a (lend ? lend_a : sum_second),
        .b (lend ? lend_b : x_second),
        .p (p[5])
    );

    for (genvar i = 0; i < 6; i++) begin : products
        assign product[i] = p[i];
    end

    // output code round((x_1 + 1)*512), clipped
    function automatic logic [9:0] code_of(input logic signed [13:0] value);
        logic signed [15:0] scaled;

        scaled = (16'(value) + 16'sd4096 + 16'sd4) >>> 3;
        if (scaled < 0)
            return 10'd0;
        if (scaled > 16'sd1023)
            return 10'd1023;
        return scaled[9:0];
    endfunction

    // pass 0 is idle, or the first clock when start is high
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pass       <= '0;
            x          <= '0;
            held       <= '0;
            code       <= '0;
            code_valid <= 1'b0;
        end else begin
            code_valid <= 1'b0;
            if (pass == 0) begin
                if (start) begin
                    pass <= 3'd1;
                    x    <= x_out;
                    held <= decisions;
                end
            end else if (pass == LAST) begin
                pass       <= '0;
                x          <= x_mid;
                code       <= code_of(x_mid);
                code_valid <= 1'b1;
            end else begin
                pass <= pass + 3'd1;
                x    <= x_out;
            end
        end

    assign x_first = x;

endmodule
