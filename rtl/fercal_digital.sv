// fercal logic on the always-on supply: sequencer, correction filter, LMS engine and registers
`timescale 1ns/1ps

module fercal_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        test,
    input  logic        csn,
    input  logic        sdi,
    input  logic        cmp_hi,
    input  logic        cmp_lo,
    output logic [22:0] ctl,
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic        frame,
    output logic        sdo
);

    logic [1:0]        test_sync;
    logic              test_mode;

    logic [23:0]       decisions;
    logic              decisions_valid;
    logic [1:0]        decision;
    logic              decision_valid;
    logic [3:0]        wake_count;
    logic              wake_load;
    logic [3:0]        wake_value;

    logic [4:0][23:0]  state;
    logic [4:0][15:0]  coefficients;
    logic [15:0]       step;
    logic [11:0]       reference;
    logic              reference_valid;

    logic              start, accept;
    logic              reverse, lend;
    logic signed [13:0] reverse_x, lend_b;
    logic signed [15:0] slope_product, lend_a;
    logic signed [18:0] cubic_sum;
    logic [5:0][29:0]  product;
    logic [23:0]       held;
    logic [2:0]        pass;
    logic signed [13:0] x_in, x_mid, x_out, x_first;
    logic [9:0]        code;
    logic              code_valid;

    logic              lms_busy;
    logic [4:0]        load;
    logic [23:0]       value;

    // test mode synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            test_sync <= '0;
        else
            test_sync <= {test_sync[0], test};

    assign test_mode = test_sync[1];

    fercal_seq seq (
        .clk             (clk),
        .rst_n           (rst_n),
        .pd              (pd),
        .cmp_hi          (cmp_hi),
        .cmp_lo          (cmp_lo),
        .wake_load       (wake_load),
        .wake_value      (wake_value),
        .ctl             (ctl),
        .frame           (frame),
        .decisions       (decisions),
        .decisions_valid (decisions_valid),
        .decision        (decision),
        .decision_valid  (decision_valid),
        .wake_count      (wake_count)
    );

    // The filter starts only when the LMS engine is idle, because the engine holds the
    // datapath through an update. In test mode the filter then runs as the first part of one;
    // a conversion that ends in the clock after test mode is left is not coded.
    assign start  = decisions_valid && !lms_busy;
    assign accept = start && test_mode;

    fercal_filter filter (
        .clk           (clk),
        .rst_n         (rst_n),
        .coefficients  (coefficients),
        .decisions     (decisions),
        .start         (start),
        .reverse       (reverse),
        .reverse_x     (reverse_x),
        .slope_product (slope_product),
        .cubic_sum     (cubic_sum),
        .lend          (lend),
        .lend_a        (lend_a),
        .lend_b        (lend_b),
        .product       (product),
        .held          (held),
        .pass          (pass),
        .x_in          (x_in),
        .x_mid         (x_mid),
        .x_out         (x_out),
        .x_first       (x_first),
        .code          (code),
        .code_valid    (code_valid)
    );

    fercal_lms lms (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (test_mode),
        .accept          (accept),
        .state           (state),
        .step            (step),
        .reference       (reference),
        .reference_valid (reference_valid),
        .frame_done      (decisions_valid),
        .held            (held),
        .pass            (pass),
        .x_in            (x_in),
        .x_mid           (x_mid),
        .x_out           (x_out),
        .x_first         (x_first),
        .product         (product),
        .reverse         (reverse),
        .reverse_x       (reverse_x),
        .slope_product   (slope_product),
        .cubic_sum       (cubic_sum),
        .lend            (lend),
        .lend_a          (lend_a),
        .lend_b          (lend_b),
        .busy            (lms_busy),
        .load            (load),
        .value           (value)
    );

    fercal_regs regs (
        .clk             (clk),
        .rst_n           (rst_n),
        .csn             (csn),
        .sdi             (sdi),
        .frame           (frame),
        .load            (load),
        .value           (value),
        .wake_count      (wake_count),
        .state           (state),
        .coefficients    (coefficients),
        .step            (step),
        .wake_load       (wake_load),
        .wake_value      (wake_value),
        .reference       (reference),
        .reference_valid (reference_valid),
        .sdo             (sdo)
    );

    // test mode streams each raw decision {hi, lo} in place of the code
    assign dout   = test_mode ? {8'd0, decision} : code;
    assign dvalid = test_mode ? decision_valid : code_valid;

endmodule
