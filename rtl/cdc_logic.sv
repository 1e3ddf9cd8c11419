`timescale 1ns/1ps

module cdc_logic (
    input  logic        clk,
    input  logic        en,
    input  logic        bitstream,
    input  logic        chop_en,
    output logic        en_a,
    output logic        rst_i,
    output logic        drdy,
    output logic        chop,
    output logic [15:0] code
);

    localparam int WAKE = 5;
    localparam int TAPS = 256;
    localparam int DECIMATION = 86;
    localparam int LAST = WAKE + TAPS;

    // 32768 / 86^3 as a fraction of 2^33, the fewest bits that round every code exactly
    localparam longint SCALE = 442531753;
    localparam int SHIFT = 33;

    logic [8:0] cycle;
    logic released;
    logic chop_next;
    logic signed [23:0] stage1, stage2, stage3;
    logic signed [23:0] tap1, tap2;

    // the bit sampled at edge n + 1 is the one int1 used in cycle n
    wire counting = cycle >= WAKE && cycle < LAST;
    wire signed [1:0] sample = bitstream ? 2'sd1 : -2'sd1;

    // sinc3 taps at the two comb delays
    wire [8:0] index = cycle - WAKE;
    wire signed [23:0] next1 = stage1 + sample;
    wire signed [23:0] next2 = stage2 + next1;
    wire signed [23:0] next3 = stage3 + next2;

    // Wake the analog part and hold reset from enable itself, not from the edge that samples
    // it. A timer on clk raises enable just after an edge, and waiting for the next one would
    // take a whole period from the analog start-up.
    assign en_a = en && !drdy;
    assign rst_i = en && !released;

    always_ff @(posedge clk) begin
        if (!en) begin
            cycle <= 0;
            released <= 0;
            drdy <= 0;
            chop_next <= 0;
            stage1 <= 0;
            stage2 <= 0;
            stage3 <= 0;
            tap1 <= 0;
            tap2 <= 0;
        end else if (cycle == 0) begin
            cycle <= 1;
            chop_next <= chop_en;
        end else if (cycle < LAST) begin
            cycle <= cycle + 1;
            // take the phase from the count, high after odd edges, so that writing chop_en cannot shift it
            chop_next <= chop_en && !cycle[0];
            if (cycle == WAKE - 1)
                released <= 1;
            if (counting) begin
                stage1 <= next1;
                stage2 <= next2;
                stage3 <= next3;
                if (index == TAPS - 1 - DECIMATION)
                    tap1 <= next3;
                if (index == TAPS - 1 - 2 * DECIMATION)
                    tap2 <= next3;
            end
            if (cycle == LAST - 1) begin
                drdy <= 1;
                chop_next <= 0;
            end
        end
    end

    // hand chop on at the falling edge, so that it is steady through the gap after the rising
    // edge in which the analog part's chopper takes it
    always_ff @(negedge clk)
        chop <= chop_next;

    // comb of the last output sample, scaled to 16 bits with saturation
    wire signed [23:0] filtered = stage3 - 3 * tap1 + 3 * tap2;
    wire signed [63:0] scaled = (64'(filtered) * SCALE + (64'sd1 <<< (SHIFT - 1))) >>> SHIFT;

    wire too_high = scaled > 64'sd32767;
    wire too_low = scaled < -64'sd32768;
    assign code = too_high ? 16'h7fff : too_low ? 16'h8000 : scaled[15:0];

endmodule
