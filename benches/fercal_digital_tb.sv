// Self-checking testbench of fercal_digital around the real-number model of the sampler, stage
// and comparators. FERCAL_MODEL_PARAMS names the model's parameter file.
`timescale 1ns/1ps

`ifndef FERCAL_MODEL_PARAMS
`define FERCAL_MODEL_PARAMS "tests/cases/fercal_model_typ.params"
`endif

module fercal_digital_tb;

    localparam real PERIOD_NS    = 1000.0 / 12.0;
    localparam real FULL_SCALE_V = 0.6;
    localparam real WAKE_LIMIT_NS = 2000.0;
    localparam int  CODE_CLOCKS  = 6;

    // Calibrated codes against (x + 1)*512 once trained, in LSB. The best cubic inverse map
    // of the typical model leaves 1.7 LSB at worst, and its untrained codes are 10.5 LSB off.
    localparam real TOLERANCE_LSB = 4.0;

    // training: levels held for three frames (the engine takes every third conversion), the
    // step halved every HALVING passes
    localparam int LEVELS   = 16;
    localparam int PASSES   = 16;
    localparam int HALVING  = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic        test = 1'b0;
    logic        csn = 1'b1;
    logic        sdi = 1'b0;
    logic        cmp_hi, cmp_lo;
    logic [22:0] ctl;
    logic [9:0]  dout;
    logic        dvalid, frame, sdo;
    real         vin = 0.0;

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

    fercal_model #(.PARAMS(`FERCAL_MODEL_PARAMS)) model (
        .vin    (vin),
        .ctl    (ctl),
        .cmp_hi (cmp_hi),
        .cmp_lo (cmp_lo)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic real ideal(input real volts);
        return (volts / FULL_SCALE_V + 1.0) * 512.0;
    endfunction

    function automatic logic [11:0] reference_of(input real volts);
        real code;

        code = $floor((volts / FULL_SCALE_V + 1.0) * 2048.0 + 0.5);
        if (code < 0.0)
            code = 0.0;
        if (code > 4095.0)
            code = 4095.0;
        return 12'($rtoi(code));
    endfunction

    // serial port

    bit serial_busy = 0;

    // One command of length bits, MSB first. sdi changes after the falling edge and is taken on
    // the rising one; sdo carries bit 15 of a read after the eighth rising edge. cut ends the
    // command early with csn, as a dropped select would.
    task automatic command(input logic read, input logic [6:0] address, input logic [15:0] data,
                           output logic [15:0] readback, input int length = 24,
                           input int cut = 0);
        logic [23:0] word;
        int bits;

        word        = {read, address, data};
        readback    = 'x;
        bits        = (cut > 0) ? cut : length;
        serial_busy = 1;
        @(negedge clk);
        csn = 1'b0;
        for (int i = 0; i < bits; i++) begin
            sdi = (i < 24) ? word[23 - i] : 1'b1;
            @(negedge clk);
            if (i >= 7 && i <= 22)
                readback[22 - i] = sdo;
        end
        csn = 1'b1;
        sdi = 1'b0;
        repeat (2) @(negedge clk);
        serial_busy = 0;
    endtask

    task automatic write_register(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] ignored;

        command(1'b0, address, data, ignored);
    endtask

    task automatic read_register(input logic [6:0] address, output logic [15:0] data);
        command(1'b1, address, 16'h0000, data);
    endtask

    task automatic check_register(input logic [6:0] address, input logic [15:0] expected,
                                  input string what);
        logic [15:0] data;

        read_register(address, data);
        if (data !== expected)
            fail($sformatf("%s: register %0d reads %h, expected %h", what, address, data,
                           expected));
    endtask

    // alpha1, alpha2, alpha3, beta, gamma, step, wake count
    localparam int REGISTERS = 7;
    typedef logic [REGISTERS-1:0][15:0] bank_t;

    bank_t nominal;

    initial
        nominal = {16'h0003, 16'h0000, 16'h0000, 16'h4000, 16'h0000, 16'h0000, 16'h4000};

    task automatic read_all(output bank_t values);
        logic [15:0] data;

        for (int a = 0; a < REGISTERS; a++) begin
            read_register(7'(a), data);
            values[a] = data;
        end
    endtask

    task automatic check_all(input bank_t expected, input string what);
        for (int a = 0; a < REGISTERS; a++)
            check_register(7'(a), expected[a], what);
    endtask

    // reference stream: in each frame the code of the previous frame's sample, MSB in clock 0

    bit          streaming = 0;
    logic [11:0] reference_now = '0, reference_before = '0;
    int          position = 0;

    always @(negedge clk)
        if (streaming && !serial_busy) begin
            if (frame) begin
                reference_before = reference_now;
                reference_now    = reference_of(vin);
                position         = 0;
            end else
                position++;
            sdi = (position < 12) ? reference_before[11 - position] : 1'b0;
        end

    // conversions: the decisions of every frame whose d12 is registered, with its sample

    localparam int MAX_CONVERSIONS = 4096;
    real         conversion_time [MAX_CONVERSIONS];
    real         conversion_input [MAX_CONVERSIONS];
    logic [23:0] conversion_decisions [MAX_CONVERSIONS];
    bit          conversion_coded [MAX_CONVERSIONS];
    int          conversions = 0;
    real         last_sample = 0.0;

    always @(negedge ctl[1])
        last_sample = vin;

    always @(posedge clk) begin
        #1;
        if (dut.seq.decisions_valid) begin
            int n;

            n = conversions % MAX_CONVERSIONS;
            conversion_time[n]      = $realtime - 1.0;
            conversion_input[n]     = last_sample;
            conversion_decisions[n] = dut.seq.decisions;
            conversion_coded[n]     = 0;
            conversions++;
        end
    end

    function automatic int conversion_at(input real when);
        for (int i = conversions - 1; i >= 0 && i >= conversions - MAX_CONVERSIONS; i--)
            if ($abs(conversion_time[i % MAX_CONVERSIONS] - when) < PERIOD_NS / 4)
                return i % MAX_CONVERSIONS;
        return -1;
    endfunction

    // inverse map in reals with the register values, d1 in the lowest pair
    real coefficient [5] = '{0.5, 0.0, 0.0, 0.5, 0.0};

    function automatic real rebuild(input logic [23:0] decisions);
        real x;

        x = 0.0;
        for (int k = 11; k >= 0; k--)
            x = coefficient[0] * x + coefficient[1] * x * x + coefficient[2] * x * x * x
                + (int'(decisions[2*k + 1]) + int'(decisions[2*k]) - 1) * coefficient[3]
                - coefficient[4];
        return x;
    endfunction

    function automatic real code_of(input real x);
        real code;

        code = $floor((x + 1.0) * 512.0 + 0.5);
        return (code < 0.0) ? 0.0 : (code > 1023.0) ? 1023.0 : code;
    endfunction

    // Calibrated codes. Each conversion owes a code CODE_CLOCKS after its d12, unless pd comes
    // before the filter takes its decisions at the next edge. The code must equal the real
    // rebuild within one code, and once trained the ideal code within the tolerance.

    bit  checking = 0;
    bit  accuracy = 0;
    real worst_error = 0.0;
    real worst_rebuild = 0.0;
    real pd_asserted = -1.0e9;
    real pd_released = 0.0;
    real worst_wake = 0.0;
    bit  awaiting_first = 0;
    int  codes = 0;

    always @(posedge pd)
        pd_asserted = $realtime;

    always @(negedge pd) begin
        pd_released    = $realtime;
        awaiting_first = checking;
    end

    always @(negedge clk) if (checking) begin
        real edge_time;

        edge_time = $realtime - PERIOD_NS / 2;

        if (dvalid) begin
            int n;
            real rebuilt, error;

            n = conversion_at(edge_time - CODE_CLOCKS * PERIOD_NS);
            if (n < 0)
                fail($sformatf("code %0d not %0d clocks after a d12", dout, CODE_CLOCKS));
            else begin
                conversion_coded[n] = 1;
                rebuilt = code_of(rebuild(conversion_decisions[n]));
                if ($abs($itor(dout) - rebuilt) > worst_rebuild)
                    worst_rebuild = $abs($itor(dout) - rebuilt);
                if ($abs($itor(dout) - rebuilt) > 1.0)
                    fail($sformatf("code %0d, the same decisions rebuild to %0.0f", dout,
                                   rebuilt));

                error = $itor(dout) - ideal(conversion_input[n]);
                if (dout == 1023 && error < 0.0 || dout == 0 && error > 0.0)
                    error = 0.0;
                if (accuracy) begin
                    if ($abs(error) > worst_error)
                        worst_error = $abs(error);
                    if ($abs(error) > TOLERANCE_LSB)
                        fail($sformatf("code %0d for %0.4f V, ideal %0.2f", dout,
                                       conversion_input[n], ideal(conversion_input[n])));
                end
            end
            codes++;

            if (awaiting_first) begin
                awaiting_first = 0;
                if (edge_time - pd_released > worst_wake)
                    worst_wake = edge_time - pd_released;
                if (edge_time - pd_released > WAKE_LIMIT_NS)
                    fail($sformatf("first code %0.1f ns after pd release",
                                   edge_time - pd_released));
            end
        end

        // codes never given
        for (int i = conversions - 1; i >= 0 && i >= conversions - 4; i--) begin
            int n;

            n = i % MAX_CONVERSIONS;
            if (!conversion_coded[n]
                    && edge_time > conversion_time[n] + (CODE_CLOCKS + 0.5) * PERIOD_NS
                    && edge_time < conversion_time[n] + (CODE_CLOCKS + 1.5) * PERIOD_NS
                    && !(pd_asserted > conversion_time[n]
                         && pd_asserted < conversion_time[n] + PERIOD_NS + 1.0))
                fail($sformatf("the conversion of %0.4f V gave no code", conversion_input[n]));
        end
    end

    // Raw decisions in test mode: {hi, lo} on dout[1:0] in every clock, d12 of the last frame
    // in clock 0. They must be the decisions the filter gets.

    bit          stream_check = 0;
    logic [23:0] stream = '0;
    int          streamed = 0;
    int          stream_position = 0;

    always @(negedge clk)
        if (stream_check && dvalid) begin
            if (dout[9:2] != 0)
                fail("test mode sets dout above bit 1");
            if (frame) begin
                int n;

                stream[23:22] = dout[1:0];
                n = conversion_at($realtime - PERIOD_NS / 2);
                if (n >= 0 && stream_position == 11) begin
                    if (stream !== conversion_decisions[n])
                        fail($sformatf("streamed decisions %h, the frame's are %h", stream,
                                       conversion_decisions[n]));
                    streamed++;
                end
                stream_position = 0;
            end else begin
                if (stream_position < 11)
                    stream[2*stream_position +: 2] = dout[1:0];
                stream_position++;
            end
        end

    // helpers

    task automatic read_coefficients();
        logic [15:0] data;

        for (int a = 0; a < 5; a++) begin
            read_register(7'(a), data);
            coefficient[a] = $itor($signed(data)) / 32768.0;
        end
    endtask

    task automatic frames(input int count);
        repeat (count) @(posedge frame);
    endtask

    task automatic convert(input real volts, input int count);
        vin = volts;
        frames(count);
    endtask

    // power-down within a frame: pd rises after clock cycle and the given fraction of a clock,
    // and falls the given fraction of a clock after a rising edge
    task automatic interrupt(input real volts, input int cycle, input real assert_phase,
                             input real release_phase);
        vin = volts;
        frames(2);
        #((cycle + assert_phase) * PERIOD_NS);
        pd = 1'b1;
        #(14.3 * PERIOD_NS);
        @(posedge clk);
        #(release_phase * PERIOD_NS);
        pd = 1'b0;
        frames(4);
        #(CODE_CLOCKS * PERIOD_NS + PERIOD_NS);
        if (awaiting_first)
            fail($sformatf("no code after the pd release in cycle %0d", cycle));
    endtask

    initial begin
        bank_t       held_before, held_after, pattern;
        logic [15:0] ignored;
        real level;

        // power-on reset
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // registers after reset, then every bit written both ways
        check_all(nominal, "after reset");
        pattern = {16'h000a, 16'h7ffe, 16'h8001, 16'hc369, 16'h3c96, 16'ha5a5, 16'h5a5a};
        for (int a = 0; a < REGISTERS; a++)
            write_register(7'(a), pattern[a]);
        check_all(pattern, "pattern");
        for (int a = 0; a < REGISTERS; a++) begin
            pattern[a] = ~pattern[a];
            write_register(7'(a), pattern[a]);
        end
        pattern[6] = pattern[6] & 16'h000f;
        check_all(pattern, "inverted pattern");
        for (int a = 0; a < REGISTERS; a++)
            write_register(7'(a), nominal[a]);
        check_register(7'd9, 16'h0000, "unused address");

        // garbled commands: short, long, csn dropped mid-word
        command(1'b0, 7'd1, 16'h7777, ignored, 23);
        command(1'b0, 7'd2, 16'h7777, ignored, 25);
        command(1'b0, 7'd0, 16'h7777, ignored, 24, 12);
        command(1'b0, 7'd6, 16'h000c, ignored, 24, 23);
        check_all(nominal, "after garbled commands");

        // wake: the first code within 2 us of the release and 6 clocks of its d12
        checking = 1;
        #(0.37 * PERIOD_NS);
        vin = 0.31 * FULL_SCALE_V;
        pd  = 1'b0;
        convert(0.31 * FULL_SCALE_V, 6);

        // training in test mode, the step halved every HALVING passes
        test = 1'b1;
        checking = 0;
        streaming = 1;
        for (int pass = 0; pass < PASSES; pass++) begin
            if (pass % HALVING == 0)
                write_register(7'd5, 16'h4000 >> (pass / HALVING));
            for (int i = 0; i < LEVELS; i++) begin
                level = (-1.0 + (2 * i + 1) / $itor(2 * LEVELS)) * 0.97;
                convert(level * FULL_SCALE_V, 3);
            end
        end
        write_register(7'd5, 16'h0000);

        // the raw decisions streamed in test mode
        read_coefficients();
        $display("trained: alpha1 %0.6f alpha2 %0.6f alpha3 %0.6f beta %0.6f gamma %0.6f",
                 coefficient[0], coefficient[1], coefficient[2], coefficient[3], coefficient[4]);
        stream_check = 1;
        for (int i = 0; i < 16; i++)
            convert((-0.9 + 0.12 * i) * FULL_SCALE_V, 1);
        stream_check = 0;
        if (streamed < 12)
            fail($sformatf("only %0d frames streamed in test mode", streamed));
        streaming = 0;
        test = 1'b0;
        sdi = 1'b0;
        frames(2);

        // calibrated ramp and sine
        checking = 1;
        accuracy = 1;
        for (int i = 0; i < 64; i++)
            convert((-0.995 + 1.99 * i / 63.0) * FULL_SCALE_V, 1);
        for (int i = 0; i < 64; i++)
            convert(0.891 * FULL_SCALE_V * $sin(2.0 * 3.14159265358979 * 13.0 * i / 64.0), 1);
        frames(2);

        // registers through power-down and a garbled write
        read_all(held_before);
        #(0.61 * PERIOD_NS);
        pd = 1'b1;
        #(20000.0);
        pd = 1'b0;
        convert(-0.52 * FULL_SCALE_V, 4);
        read_all(held_after);
        for (int a = 0; a < REGISTERS; a++)
            if (held_after[a] !== held_before[a])
                fail($sformatf("register %0d %h before power-down, %h after", a, held_before[a],
                               held_after[a]));
        command(1'b0, 7'd0, 16'h1111, ignored, 23);
        command(1'b0, 7'd3, 16'h1111, ignored, 24, 9);
        check_all(held_before, "garbled commands after training");

        // power-down in the middle of conversions, released at several clock phases
        interrupt(0.12 * FULL_SCALE_V, 1, 0.25, 0.10);
        interrupt(-0.81 * FULL_SCALE_V, 5, 0.75, 0.30);
        interrupt(0.93 * FULL_SCALE_V, 11, 0.40, 0.50);
        interrupt(-0.07 * FULL_SCALE_V, 0, 0.60, 0.70);
        interrupt(0.55 * FULL_SCALE_V, 8, 0.10, 0.90);
        interrupt(-0.33 * FULL_SCALE_V, 11, 0.90, 0.05);
        frames(2);

        if (codes < 150)
            fail($sformatf("only %0d codes checked", codes));
        $display("calibrated_error_lsb = %0.3f", worst_error);
        $display("rebuild_difference_lsb = %0.0f", worst_rebuild);
        $display("first_code_ns = %0.1f", worst_wake);
        $display("codes_checked = %0d", codes);
        $display("frames_streamed = %0d", streamed);
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // a hung bench must end
    initial begin
        #(50.0e6);
        fail("time limit");
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
