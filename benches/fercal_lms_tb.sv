// LMS engine on the filter's datapath: one update for each line "step d1 .. d12 reference" of
// +inputs=FILE, with the reference 12 clocks after the decisions as in a frame, then the five
// coefficients, raw Q1.23, as "name = value".
`timescale 1ns/1ps

module fercal_lms_tb;

    import fercal_pkg::*;

    localparam real PERIOD_NS = 1000.0 / 12.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    logic [4:0][23:0]  state;
    logic [4:0][15:0]  coefficients;
    logic [15:0]       step;
    logic [23:0]       decisions;
    logic              start, frame_done, reference_valid;
    logic [11:0]       reference;

    logic              reverse, lend, busy;
    logic signed [13:0] reverse_x, lend_b;
    logic signed [15:0] slope_product, lend_a;
    logic signed [18:0] cubic_sum;
    logic [5:0][29:0]  product;
    logic [23:0]       held;
    logic [2:0]        pass;
    logic signed [13:0] x_in, x_mid, x_out, x_first;
    logic [9:0]        code;
    logic              code_valid;
    logic [4:0]        load;
    logic [23:0]       value;

    for (genvar j = 0; j < 5; j++) begin : visible
        assign coefficients[j] = state[j][23:8];
    end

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
        .enable          (1'b1),
        .accept          (start),
        .state           (state),
        .step            (step),
        .reference       (reference),
        .reference_valid (reference_valid),
        .frame_done      (frame_done),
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
        .busy            (busy),
        .load            (load),
        .value           (value)
    );

    // coefficients, nominal after reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= '0;
            state[ALPHA1] <= 24'h40_0000;
            state[BETA]   <= 24'h40_0000;
        end else
            for (int j = 0; j < 5; j++)
                if (load[j])
                    state[j] <= value;

    // {hi, lo} of a decision
    function automatic logic [1:0] pair_of(input int decision);
        return (decision == 2) ? 2'b11 : (decision == 1) ? 2'b01 : 2'b00;
    endfunction

    initial begin
        string path, line;
        int file, fields, count, reference_code, step_value;
        int d [12];

        start           = 1'b0;
        frame_done      = 1'b0;
        reference_valid = 1'b0;
        reference       = '0;
        decisions       = '0;
        step            = '0;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "fercal_lms_tb: no +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fercal_lms_tb: cannot open %s", path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        count = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d", step_value,
                             d[0], d[1], d[2], d[3], d[4], d[5], d[6], d[7], d[8], d[9], d[10],
                             d[11], reference_code);
            if (fields != 14)
                $fatal(1, "fercal_lms_tb: %s: need step, 12 decisions and a reference: %s",
                       path, line);
            for (int k = 0; k < 12; k++)
                if (d[k] < 0 || d[k] > 2)
                    $fatal(1, "fercal_lms_tb: %s: decision out of range: %s", path, line);
            if (reference_code < 0 || reference_code > 4095 || step_value < 0
                    || step_value > 65535)
                $fatal(1, "fercal_lms_tb: %s: reference or step out of range: %s", path, line);

            // decisions as the sequencer gives them in the clock after d12
            step = 16'(step_value);
            for (int k = 0; k < 12; k++)
                decisions[2*k +: 2] = pair_of(d[k]);
            start = 1'b1;
            @(negedge clk);
            start     = 1'b0;

            // the reference ends with the next frame's d12, 12 clocks later
            repeat (11) @(negedge clk);
            reference       = 12'(reference_code);
            reference_valid = 1'b1;
            frame_done      = 1'b1;
            @(negedge clk);
            reference_valid = 1'b0;
            frame_done      = 1'b0;

            while (busy)
                @(negedge clk);
            count++;
        end
        $fclose(file);

        if (count == 0)
            $fatal(1, "fercal_lms_tb: %s holds no updates", path);
        $display("updates = %0d", count);
        $display("alpha1 = %0d", $signed(state[ALPHA1]));
        $display("alpha2 = %0d", $signed(state[ALPHA2]));
        $display("alpha3 = %0d", $signed(state[ALPHA3]));
        $display("beta = %0d", $signed(state[BETA]));
        $display("gamma = %0d", $signed(state[GAMMA]));
        $finish;
    end

endmodule
