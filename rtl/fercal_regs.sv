// Registers and serial port. With csn low, sdi shifts in a 24-bit command (read flag, 7-bit
// address, 16-bit data, MSB first), and a write takes effect when csn rises after exactly 24
// bits; a read returns the register on sdo during the data bits. With csn high, sdi carries the
// 12-bit reference code of the previous conversion, MSB in clock 0 of a frame. Only rst_n
// clears the registers, so they keep their values through power-down.
`timescale 1ns/1ps

module fercal_regs
    import fercal_pkg::*;
(
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 csn,
    input  logic                 sdi,
    input  logic                 frame,
    input  logic [4:0]           load,
    input  logic [23:0]          value,
    input  logic [3:0]           wake_count,
    output logic [4:0][23:0]     state,
    output logic [4:0][15:0]     coefficients,
    output logic [15:0]          step,
    output logic                 wake_load,
    output logic [3:0]           wake_value,
    output logic [11:0]          reference,
    output logic                 reference_valid,
    output logic                 sdo
);

    localparam logic [6:0] STEP_ADDRESS = 7'd5;
    localparam logic [6:0] WAKE_ADDRESS = 7'd6;
    localparam logic [23:0] HALF = 24'h40_0000;

    logic [23:0] command;
    logic [4:0]  count;
    logic        selected;
    logic [15:0] readout;
    logic        write;
    logic [6:0]  address;
    logic [15:0] data;

    for (genvar i = 0; i < 5; i++) begin : visible
        assign coefficients[i] = state[i][23:8];
    end

    // a write needs exactly 24 bits before csn rises
    assign address    = command[22:16];
    assign data       = command[15:0];
    assign write      = csn && selected && count == 5'd24 && !command[23];
    assign wake_load  = write && address == WAKE_ADDRESS;
    assign wake_value = data[3:0];

    // register read at the eighth bit, from the flag and address just completed
    function automatic logic [15:0] register_of(input logic [6:0] index);
        case (index)
            7'd0:         return coefficients[ALPHA1];
            7'd1:         return coefficients[ALPHA2];
            7'd2:         return coefficients[ALPHA3];
            7'd3:         return coefficients[BETA];
            7'd4:         return coefficients[GAMMA];
            STEP_ADDRESS: return step;
            WAKE_ADDRESS: return {12'd0, wake_count};
            default:      return '0;
        endcase
    endfunction

    // command port
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            command  <= '0;
            count    <= '0;
            selected <= 1'b0;
            readout  <= '0;
        end else begin
            selected <= !csn;
            if (!csn) begin
                command <= {command[22:0], sdi};
                if (count != 5'd31)
                    count <= count + 5'd1;
                if (count == 5'd7 && command[6])
                    readout <= register_of({command[5:0], sdi});
                else
                    readout <= readout << 1;
            end else begin
                count   <= '0;
                readout <= '0;
            end
        end

    assign sdo = readout[15];

    // coefficients and step; a serial write wins over the LMS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state[ALPHA1] <= HALF;
            state[ALPHA2] <= '0;
            state[ALPHA3] <= '0;
            state[BETA]   <= HALF;
            state[GAMMA]  <= '0;
            step          <= '0;
        end else begin
            for (int i = 0; i < 5; i++)
                if (write && address == 7'(i))
                    state[i] <= {data, 8'd0};
                else if (load[i])
                    state[i] <= value;
            if (write && address == STEP_ADDRESS)
                step <= data;
        end

    // reference word, aligned to the frame
    logic [3:0] bits;
    logic       clean;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference <= '0;
            bits      <= '0;
            clean     <= 1'b0;
        end else begin
            reference <= {reference[10:0], sdi};
            if (frame) begin
                bits  <= 4'd1;
                clean <= csn;
            end else begin
                if (bits != 4'd15)
                    bits <= bits + 4'd1;
                clean <= clean && csn;
            end
        end

    assign reference_valid = bits == 4'd12 && clean;

endmodule
