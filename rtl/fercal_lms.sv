// LMS engine of the test mode. It takes a conversion when the filter starts on it, keeps the
// x_k that the filter passes through, and then runs the filter's chain back from x_1 to x_12,
// one step a clock, summing the gradient of x_1 over each coefficient. With the reference
// that arrives in the next frame it makes one normalised update, step*error/power times each
// coefficient's weight and gradient, on the 24-bit coefficients (Q1.23) in the registers.
// The power, its reciprocal and the five updates run one at a time on the lent multiplier, so
// an update takes 31 clocks and the engine takes every third conversion. What the chain gets
// from the engine (its selects, x and the lent operands) comes straight from registers,
// loaded a clock ahead, because the chain is the longest path of the logic.
`timescale 1ns/1ps

module fercal_lms
    import fercal_pkg::*;
(
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      enable,
    input  logic                      accept,
    input  logic [4:0][23:0]          state,
    input  logic [15:0]               step,
    input  logic [11:0]               reference,
    input  logic                      reference_valid,
    input  logic                      frame_done,
    input  logic [23:0]               held,
    input  logic [2:0]                pass,
    input  logic signed [13:0]        x_in,
    input  logic signed [13:0]        x_mid,
    input  logic signed [13:0]        x_out,
    input  logic signed [13:0]        x_first,
    input  logic [5:0][29:0]          product,
    output logic                      reverse,
    output logic signed [13:0]        reverse_x,
    output logic signed [15:0]        slope_product,
    output logic signed [18:0]        cubic_sum,
    output logic                      lend,
    output logic signed [15:0]        lend_a,
    output logic signed [13:0]        lend_b,
    output logic                      busy,
    output logic [4:0]                load,
    output logic [23:0]               value
);

    typedef enum logic [2:0] {IDLE, FORWARD, REVERSE, POWER, RECIPROCAL, SCALE, UPDATE} phase_t;

    localparam logic signed [15:0] ONE          = 16'sh4000;
    localparam logic signed [14:0] ERROR_LIMIT  = 15'sd128;
    localparam logic [23:0]        POWER_FLOOR  = 24'd512;
    localparam logic [3:0]         LAST_STEP    = 4'd12;
    localparam logic [3:0]         REFERENCE_AT = 4'd7;

    // Weights of alpha1, alpha2, alpha3, beta and gamma as right shifts (1/8, 1/4, 1, 1/32,
    // 1/128), the same as the Python model's
    function automatic logic [2:0] weight_shift(input logic [2:0] index);
        case (index)
            3'd0:    return 3'd3;
            3'd1:    return 3'd2;
            3'd2:    return 3'd0;
            3'd3:    return 3'd5;
            default: return 3'd7;
        endcase
    endfunction

    phase_t             phase;
    logic [3:0]         k;
    logic [12:2][13:0]  xs;
    logic signed [18:0] gradient [5];
    logic signed [13:0] error;
    logic               reference_ok;
    logic [23:0]        power;
    logic [5:0]         base;

    logic signed [29:0] p [6];

    for (genvar i = 0; i < 6; i++) begin : products
        assign p[i] = product[i];
    end

    assign busy = phase != IDLE;

    // Reverse step k works on x_(k+1), with x_13 = 0, and d_k. x_(k+1) is read from the store
    // a clock ahead into reverse_x, because it heads the filter's chain.
    logic signed [1:0] direction;
    logic [4:0]        pair;

    assign pair      = {k - 4'd1, 1'b0};
    assign direction = step_of(held[pair +: 2]);
    assign cubic_sum = gradient[ALPHA3];

    // the coefficient in turn, and the gradient of the next one in Q4.12 and Q4.10
    logic [2:0]         index;
    logic signed [18:0] following;
    logic signed [15:0] following_a;
    logic signed [13:0] following_b;

    assign index       = 3'(k);
    assign following   = (k >= 4'd4) ? 19'sd0 : gradient[3'(k + 4'd1)];
    assign following_a = 16'(following >>> 3);
    assign following_b = 14'(following >>> 5);

    // power's leading one in units of 2^-16, and the reciprocal of its mantissa from the four
    // bits below that, within 3.1%
    function automatic logic signed [15:0] reciprocal_of(input logic [3:0] fraction);
        case (fraction)
            4'd0:    return 16'sd15895;
            4'd1:    return 16'sd14986;
            4'd2:    return 16'sd14175;
            4'd3:    return 16'sd13448;
            4'd4:    return 16'sd12791;
            4'd5:    return 16'sd12196;
            4'd6:    return 16'sd11654;
            4'd7:    return 16'sd11158;
            4'd8:    return 16'sd10702;
            4'd9:    return 16'sd10282;
            4'd10:   return 16'sd9894;
            4'd11:   return 16'sd9534;
            4'd12:   return 16'sd9199;
            4'd13:   return 16'sd8888;
            4'd14:   return 16'sd8596;
            default: return 16'sd8323;
        endcase
    endfunction

    logic [23:0] floored;
    logic [4:0]  lead;
    logic [3:0]  fraction;

    assign floored  = (power < POWER_FLOOR) ? POWER_FLOOR : power;
    assign fraction = 4'(floored >> (lead - 5'd4));

    always_comb begin
        lead = 5'd9;
        for (int position = 10; position < 24; position++)
            if (floored[position])
                lead = 5'(position);
    end

    // The step register is taken as a power of two, its leading one, and 0 stops training.
    function automatic logic [3:0] shift_of(input logic [15:0] value);
        logic [3:0] result;

        result = 4'd14;
        for (int position = 0; position < 15; position++)
            if (value[position])
                result = 4'(14 - position);
        if (value[15])
            result = 4'd0;
        return result;
    endfunction

    logic [3:0] step_shift;

    assign step_shift = shift_of(step);

    // change = error*reciprocal*gradient >> (step shift + power exponent + weight), rounded
    // by the carry into the sum, in Q1.23; the product is taken four times larger so the shift
    // is at least 1
    logic [5:0]         shift;
    logic signed [31:0] shifted, change;

    assign shift   = base + 6'(weight_shift(index));
    assign shifted = (32'(p[0]) <<< 2) >>> (shift - 6'd1);
    assign change  = shifted >>> 1;

    // error against the reference x = code/2048 - 1, clipped at 1/32 and scaled by 32
    function automatic logic signed [13:0] error_of(input logic [11:0] code,
                                                    input logic signed [13:0] rebuilt);
        logic signed [14:0] difference;

        difference = 15'(ripple(32'(signed'({~code[11], code[10:0], 1'b0})), ~32'(rebuilt),
                                1'b1));
        if (difference > 15'(ERROR_LIMIT))
            return 14'(ERROR_LIMIT) <<< 5;
        if (difference < -15'(ERROR_LIMIT))
            return -(14'(ERROR_LIMIT) <<< 5);
        return 14'(difference) <<< 5;
    endfunction

    // values of the conversion in work, no reset needed
    always_ff @(posedge clk) begin
        if (accept) begin
            xs[12] <= x_in;
            xs[11] <= x_mid;
            xs[10] <= x_out;
        end
        if (phase == FORWARD)
            for (int q = 1; q < 5; q++)
                if (pass == 3'(q)) begin
                    xs[11 - 2*q] <= x_mid;
                    xs[10 - 2*q] <= x_out;
                end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase         <= IDLE;
            k             <= '0;
            reverse       <= 1'b0;
            reverse_x     <= '0;
            slope_product <= '0;
            lend          <= 1'b0;
            lend_a        <= '0;
            lend_b        <= '0;
            for (int j = 0; j < 5; j++)
                gradient[j] <= '0;
            error         <= '0;
            reference_ok  <= 1'b0;
            power         <= '0;
            base          <= '0;
            load          <= '0;
            value         <= '0;
        end else if (!enable) begin
            phase   <= IDLE;
            reverse <= 1'b0;
            lend    <= 1'b0;
            load    <= '0;
        end else begin
            // the coefficient in turn, loaded by the registers at the next edge
            load <= '0;
            if (phase == UPDATE) begin
                value <= saturate24(signed'(ripple(32'(signed'(state[index])), change,
                                                   shifted[0])));
                if (reference_ok)
                    load <= 5'(1) << index;
            end

            case (phase)
                IDLE:
                    if (accept)
                        phase <= FORWARD;

                FORWARD:
                    if (pass == 3'd5) begin
                        phase         <= REVERSE;
                        reverse       <= 1'b1;
                        k             <= 4'd1;
                        reverse_x     <= xs[2];
                        slope_product <= ONE;
                        reference_ok  <= 1'b0;
                        for (int j = 0; j < 5; j++)
                            gradient[j] <= '0;
                    end

                // slope_product is P_k, the product of the slopes of the steps before k, and
                // the chain has added P_k*x^3 to the alpha3 sum. Step 12 has x = 0 and adds to
                // beta and gamma alone.
                REVERSE: begin
                    slope_product <= saturate16(24'(p[2] >>> 12));
                    if (k != LAST_STEP) begin
                        gradient[ALPHA1] <= gradient[ALPHA1] + (19'(p[3] >>> 12) <<< 1);
                        gradient[ALPHA2] <= gradient[ALPHA2] + (19'(p[4] >>> 12) <<< 1);
                        gradient[ALPHA3] <= 19'(p[5] >>> 11);
                    end
                    gradient[GAMMA] <= 19'(ripple(32'(gradient[GAMMA]),
                                                  ~(32'(slope_product) <<< 1), 1'b1));
                    if (direction == 2'sd1)
                        gradient[BETA] <= 19'(ripple(32'(gradient[BETA]),
                                                     32'(slope_product) <<< 1, 1'b0));
                    else if (direction == -2'sd1)
                        gradient[BETA] <= 19'(ripple(32'(gradient[BETA]),
                                                     ~(32'(slope_product) <<< 1), 1'b1));

                    // the reference of this conversion ends with the next frame's d12
                    if (k == REFERENCE_AT) begin
                        reference_ok <= frame_done && reference_valid && step != '0;
                        error        <= error_of(reference, x_first);
                    end

                    k         <= k + 4'd1;
                    reverse_x <= (k + 4'd1 >= LAST_STEP) ? 14'sd0 : xs[k + 4'd2];
                    if (k == LAST_STEP) begin
                        phase   <= POWER;
                        reverse <= 1'b0;
                        lend    <= 1'b1;
                        k       <= '0;
                        power   <= '0;
                        lend_a  <= 16'(gradient[ALPHA1] >>> 3);
                        lend_b  <= 14'(gradient[ALPHA1] >>> 5);
                    end
                end

                // power in units of 2^-16 from Q8.20 squares
                POWER: begin
                    power  <= 24'(ripple(32'(power), 32'(p[0] >>> (6 + weight_shift(index))),
                                         1'b0));
                    lend_a <= following_a;
                    lend_b <= following_b;
                    k      <= k + 4'd1;
                    if (k == 4'd4)
                        phase <= RECIPROCAL;
                end

                RECIPROCAL: begin
                    lend_a <= reciprocal_of(fraction);
                    lend_b <= error;
                    base   <= 6'(step_shift) + 6'(lead) - 6'd8;
                    phase  <= SCALE;
                end

                // error times reciprocal stays on the lent multiplier through the updates
                SCALE: begin
                    lend_a <= saturate16(24'(p[0] >>> 12));
                    lend_b <= 14'(gradient[ALPHA1] >>> 5);
                    k      <= '0;
                    phase  <= UPDATE;
                end

                UPDATE: begin
                    lend_b <= following_b;
                    k      <= k + 4'd1;
                    if (k == 4'd4) begin
                        phase <= IDLE;
                        lend  <= 1'b0;
                    end
                end

                default:
                    phase <= IDLE;
            endcase
        end

endmodule
