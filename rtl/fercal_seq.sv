// fercal conversion sequencer.
// After power-down is released, pd passes a two-flop synchroniser, the bias is
// boosted and the amplifier held in reset for wake_count clocks, and then 12-clock
// frames run until pd is asserted again. Each frame samples the input on set A in
// clock 0 and amplifies on A in odd and on B in even clocks; the comparators decide
// in every low half and their latches are registered on the next rising edge.
`timescale 1ns/1ps

module fercal_seq #(
    parameter int WAKE_DEFAULT = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp_hi,
    input  logic        cmp_lo,
    input  logic        wake_load,
    input  logic [3:0]  wake_value,

    output logic [22:0] ctl,
    output logic        frame,
    output logic [23:0] decisions,
    output logic        decisions_valid,
    output logic [1:0]  decision,
    output logic        decision_valid,
    output logic [3:0]  wake_count
);

    localparam int LAST = 11;

    logic       awake_n;
    logic [1:0] pd_sync;
    logic       pd_s;
    logic       running, running_next;
    logic [3:0] cycle, cycle_next;
    logic [3:0] count, count_next;

    // wake count register, kept through power-down
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wake_count <= 4'(WAKE_DEFAULT);
        else if (wake_load)
            wake_count <= wake_value;

    // power-down synchroniser
    assign awake_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};

    assign pd_s = pd_sync[1];

    // next state, shared by both clock edges
    always_comb begin
        running_next = running;
        cycle_next   = cycle;
        count_next   = count;
        if (pd_s) begin
            running_next = 1'b0;
            cycle_next   = '0;
            count_next   = wake_count;
        end else if (!running) begin
            if (count <= 4'd1)
                running_next = 1'b1;
            else
                count_next = count - 4'd1;
        end else begin
            cycle_next = (cycle == LAST) ? '0 : cycle + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            running <= 1'b0;
            cycle   <= '0;
            count   <= '0;
        end else begin
            running <= running_next;
            cycle   <= cycle_next;
            count   <= count_next;
        end

    // plan of the next high half, registered on the falling edge
    logic track_a_vin, track_a_out, track_b_out, amp_a, amp_b;

    always_ff @(negedge clk or negedge awake_n)
        if (!awake_n) begin
            track_a_vin <= 1'b0;
            track_a_out <= 1'b0;
            track_b_out <= 1'b0;
            amp_a       <= 1'b0;
            amp_b       <= 1'b0;
        end else begin
            track_a_vin <= running_next && cycle_next == 0;
            track_a_out <= running_next && cycle_next != 0 && !cycle_next[0];
            // Set B also tracks the reset output in clock 0, so it enters clock 1 empty. Left
            // holding the last residue, it kicked the next frame's first residue (5 LSB at
            // slow_cold after an overdriven frame).
            track_b_out <= running_next && (cycle_next[0] || cycle_next == 0);
            amp_a       <= running_next && cycle_next[0];
            amp_b       <= running_next && cycle_next != 0 && !cycle_next[0];
        end

    // decisions and sub-DAC, registered on the rising edge
    logic [2:0] dac_a, dac_b;
    logic       cmp_vin, cmp_out;
    logic [11:0] hi_bits, lo_bits;
    logic        frame_done;

    always_ff @(posedge clk or negedge awake_n)
        if (!awake_n) begin
            dac_a          <= '0;
            dac_b          <= '0;
            cmp_vin        <= 1'b0;
            cmp_out        <= 1'b0;
            hi_bits        <= '0;
            lo_bits        <= '0;
            frame_done     <= 1'b0;
            decision       <= '0;
            decision_valid <= 1'b0;
        end else begin
            dac_a          <= '0;
            dac_b          <= '0;
            frame_done     <= 1'b0;
            cmp_vin        <= running_next && cycle_next == 0;
            cmp_out        <= running_next && cycle_next != 0;
            decision_valid <= running;
            if (running) begin
                // the latch now holds d(cycle + 1)
                hi_bits[cycle] <= cmp_hi;
                lo_bits[cycle] <= cmp_lo;
                decision       <= {cmp_hi, cmp_lo};
                frame_done     <= cycle == LAST;
            end
            if (running_next && cycle_next[0])
                dac_a <= {~cmp_lo, cmp_lo & ~cmp_hi, cmp_hi};
            if (running_next && cycle_next != 0 && !cycle_next[0])
                dac_b <= {~cmp_lo, cmp_lo & ~cmp_hi, cmp_hi};
        end

    // Raw decisions of the finished frame, d1 in the lowest pair. They are valid only in the
    // clock after d12 is registered, because d1 of the next frame overwrites the lowest pair at
    // the following edge, so a reader must take them in that clock.
    always_comb
        for (int k = 0; k < 12; k++)
            decisions[2*k +: 2] = {hi_bits[k], lo_bits[k]};

    assign decisions_valid = frame_done;

    // phase controls: high-half switches open on the falling edge, resets and
    // comparator clock only in the low half, all parked low in power-down
    logic high, waking;
    assign high = clk & running;

    // While waking, both sets track the reset output, so their top plates are charged to VBP
    // under the boosted bias. Left floating from power-down, they pulled VBP up to 1 V when
    // the first frame connected them.
    assign waking = awake_n & ~running;

    assign ctl[0]  = high & (track_a_vin | track_a_out) | waking; // a_top
    assign ctl[1]  = high & track_a_vin;                  // a_vin
    assign ctl[2]  = high & track_a_vin;                  // a_ref
    assign ctl[3]  = high & track_a_out | waking;         // a_out
    assign ctl[4]  = high & (track_a_out | amp_a) | waking; // a_fb
    assign ctl[5]  = high & amp_a;                        // a_sum
    assign ctl[8:6] = dac_a;                              // a_hi a_mid a_lo
    assign ctl[9]  = high & track_b_out | waking;         // b_top
    assign ctl[10] = high & track_b_out | waking;         // b_out
    assign ctl[11] = high & (track_b_out | amp_b) | waking; // b_fb
    assign ctl[12] = high & amp_b;                        // b_sum
    assign ctl[15:13] = dac_b;                            // b_hi b_mid b_lo
    assign ctl[16] = awake_n & ~(high & (amp_a | amp_b)); // amp reset
    assign ctl[17] = cmp_vin;                             // comparators on VIN
    assign ctl[18] = cmp_out;                             // comparators on OUT
    assign ctl[19] = ~clk & running;                      // comparator clock
    // The NMOS gates float on capacitors between refreshes, so they are set to VBN again in
    // the high half of every clock 0, while the amplifier is held in reset. This also lets the
    // first frame finish what a slow bias left undone at wake.
    assign ctl[20] = waking | high & track_a_vin;         // CMFB init
    assign ctl[21] = waking & (pd_s | count > 4'd1);      // bias boost
    assign ctl[22] = ~pd;                                 // analog enable

    assign frame = running & cycle == 0;

endmodule
