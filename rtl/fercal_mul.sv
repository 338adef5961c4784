// Signed 16 x 14 multiply-add a*b + c, radix-4 Booth, with the partial-product bits below
// column DROP left out. c joins the carry-save sum, so it costs no carry-propagate adder. b is
// the recoded operand, so a late operand belongs on a.
`timescale 1ns/1ps

module fercal_mul #(
    parameter int DROP = 8
) (
    input  logic signed [15:0] a,
    input  logic signed [13:0] b,
    input  logic signed [29:0] c,
    output logic signed [29:0] p
);

    localparam int ROWS = 7;

    // Each row is kept as an unsigned 17-bit number with its sign bit inverted, which adds 2^16
    // to it, and the sum of those offsets is taken back by one constant, so no row needs sign
    // extension. The same constant adds the mean of the bits left out: a bit of a row or a
    // negation bit is 1 with a probability of 3/8 on random operands.
    function automatic logic [29:0] offset_of(input int drop);
        longint total;

        total = 0;
        for (int column = 0; column < drop; column++)
            total += 3 * (longint'(1) << column) * (column / 2 + 1 + (column % 2 == 0 ? 1 : 0));
        return 30'h2AAB_0000 + 30'((total + 4) / 8);
    endfunction

    localparam logic [29:0] OFFSET = offset_of(DROP);
    localparam logic [29:0] KEEP   = ~((30'd1 << DROP) - 30'd1);

    // The rows are formed and summed in one function, so a simulator evaluates the sum once
    // for each change of its operands.
    function automatic logic [29:0] product_of(input logic [15:0] multiplicand,
                                               input logic [13:0] multiplier,
                                               input logic [29:0] addend);
        logic [14:0] recoded;
        logic [29:0] sum;

        recoded = {multiplier, 1'b0};
        sum     = OFFSET + addend;
        for (int i = 0; i < ROWS; i++) begin
            logic [2:0]  group;
            logic        single, double, negative;
            logic [16:0] multiple;

            group    = recoded[2*i +: 3];
            single   = group[0] ^ group[1];
            double   = (group == 3'b011) || (group == 3'b100);
            negative = group[2] && !(group[1] && group[0]);
            multiple = (single ? {multiplicand[15], multiplicand}
                               : double ? {multiplicand, 1'b0} : 17'd0) ^ {17{negative}};
            sum = sum + (({13'd0, ~multiple[16], multiple[15:0]} << (2 * i)) & KEEP)
                      + (({29'd0, negative} << (2 * i)) & KEEP);
        end
        return sum;
    endfunction

    assign p = signed'(product_of(a, b, c));

endmodule
