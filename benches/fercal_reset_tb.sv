// Reset test of fercal_digital: once rst_n has been asserted, no output bit may be x or z,
// in power-down, while waking, converting, in test mode and on the serial port.
`timescale 1ns/1ps

module fercal_reset_tb;

    localparam real PERIOD_NS = 1000.0 / 12.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b1;
    logic        test = 1'b0;
    logic        csn = 1'b1;
    logic        sdi = 1'b0;
    logic        cmp_hi = 1'b0;
    logic        cmp_lo = 1'b0;
    logic [22:0] ctl;
    logic [9:0]  dout;
    logic        dvalid, frame, sdo;

    fercal_digital dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .test   (test),
        .csn    (csn),
        .sdi    (sdi),
        .cmp_hi (cmp_hi),
        .cmp_lo (cmp_lo),
        .ctl    (ctl),
        .dout   (dout),
        .dvalid (dvalid),
        .frame  (frame),
        .sdo    (sdo)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // every output bit, and those ever seen unknown
    logic [36:0] outputs, unknown = '0;
    bit          watching = 0;
    int          looks = 0;

    assign outputs = {ctl, dout, dvalid, frame, sdo};

    always @(clk or outputs)
        if (watching) begin
            #0.01;
            for (int i = 0; i < 37; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown[i] = 1'b1;
            looks++;
        end

    // comparators that decide from a fixed seed, a thermometer pair
    int seed = 7;

    always @(negedge clk) begin
        cmp_hi = $random(seed) % 3 == 0;
        cmp_lo = cmp_hi || $random(seed) % 2 == 0;
    end

    initial begin
        // nothing is reset before rst_n, so the outputs may start unknown
        #(2.3 * PERIOD_NS);
        rst_n = 1'b0;
        #1;
        watching = 1;
        #(3 * PERIOD_NS);
        rst_n = 1'b1;

        // power-down, wake and conversions
        #(4 * PERIOD_NS);
        pd = 1'b0;
        #(60 * PERIOD_NS);

        // test mode with a step written and a reference stream
        @(negedge clk);
        csn = 1'b0;
        for (int i = 0; i < 24; i++) begin
            sdi = (24'h05_4000 >> (23 - i)) & 1;
            @(negedge clk);
        end
        csn = 1'b1;
        test = 1'b1;
        repeat (80) begin
            sdi = $random(seed);
            @(negedge clk);
        end

        // a read, then power-down in a frame
        sdi = 1'b0;
        csn = 1'b0;
        for (int i = 0; i < 24; i++) begin
            sdi = (24'h80_0000 >> (23 - i)) & 1;
            @(negedge clk);
        end
        csn = 1'b1;
        test = 1'b0;
        #(30.4 * PERIOD_NS);
        pd = 1'b1;
        #(10 * PERIOD_NS);

        watching = 0;
        for (int i = 0; i < 37; i++)
            if (unknown[i])
                $display("unknown after reset: output bit %0d of {ctl, dout, dvalid, frame, sdo}",
                         i);
        if (looks < 100)
            $fatal(1, "fercal_reset_tb: only %0d looks at the outputs", looks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
