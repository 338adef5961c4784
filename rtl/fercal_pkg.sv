// Fixed-point helpers of the correction logic
`timescale 1ns/1ps

package fercal_pkg;

    // coefficient order in every packed array
    localparam int ALPHA1 = 0;
    localparam int ALPHA2 = 1;
    localparam int ALPHA3 = 2;
    localparam int BETA   = 3;
    localparam int GAMMA  = 4;

    // saturation to 14, 16 and 24 bits, by the bits above the result
    function automatic logic signed [13:0] saturate14(input logic signed [19:0] value);
        if (value[19:13] != {7{value[19]}})
            return value[19] ? 14'sh2000 : 14'sh1fff;
        return value[13:0];
    endfunction

    function automatic logic signed [15:0] saturate16(input logic signed [23:0] value);
        if (value[23:15] != {9{value[23]}})
            return value[23] ? 16'sh8000 : 16'sh7fff;
        return value[15:0];
    endfunction

    function automatic logic signed [23:0] saturate24(input logic signed [31:0] value);
        if (value[31:23] != {9{value[31]}})
            return value[31] ? 24'sh800000 : 24'sh7fffff;
        return value[23:0];
    endfunction

    // Ripple-carry sum of up to 32 bits. It is written out bit by bit for sums off the
    // critical paths, which the flow would otherwise build as wide and fast prefix adders.
    function automatic logic [31:0] ripple(input logic [31:0] a, input logic [31:0] b,
                                           input logic carry);
        logic [31:0] sum;

        for (int i = 0; i < 32; i++) begin
            sum[i] = a[i] ^ b[i] ^ carry;
            carry  = (a[i] & b[i]) | (carry & (a[i] ^ b[i]));
        end
        return sum;
    endfunction

    // d - 1 of the pair {hi, lo}, where d = hi + lo
    function automatic logic signed [1:0] step_of(input logic [1:0] pair);
        case (pair)
            2'b11:   return 2'sd1;
            2'b00:   return -2'sd1;
            default: return 2'sd0;
        endcase
    endfunction

endpackage
