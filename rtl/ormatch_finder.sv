// ==============================================================================
// ormatch_finder.sv         sample filter, transition finder, bit picker
// ==============================================================================

`default_nettype none

module ormatch_finder (
    input  wire logic              clk,
    input  wire logic              rst_n,
    // Sample 31 reaches the finder as part of the next word's previous samples.
    /* verilator lint_off UNUSEDSIGNAL */
    input  wire logic       [31:0] wide,
    /* verilator lint_on UNUSEDSIGNAL */
    input  wire logic       [7:0]  previous,
    input  wire logic       [1:0]  boundary,
    input  wire logic              skip_first,
    input  wire logic              extra_first,
    input  wire logic              boundary_moved,
    output logic            [8:0]  bits,
    output logic            [3:0]  bit_count,
    output logic            [3:0]  transitions,
    output logic signed     [6:0]  error_sum,
    output logic            [19:0] offset_counts
);

    localparam int SLOTS = 9;

    logic [38:0] raw;
    logic [37:0] filtered;

    assign raw = {wide[30:0], previous};

    // isolated samples dropped
    always_comb begin
        filtered[0] = raw[0];
        for (int i = 1; i < 38; i++)
            filtered[i] = (raw[i-1] & raw[i]) | (raw[i] & raw[i+1]) | (raw[i-1] & raw[i+1]);
    end

    // Slot m holds the bit whose boundary sample is 4 m + b. Slot 0 is used
    // only in the word after b wraps from 0 to 3, so its boundary is fixed at 3.
    // A window holds samples B - 3 to B + 2: edge d is a transition first seen
    // at B - 2 + d, and the pick is B + 2.
    logic [SLOTS-1:0] slot_bit;
    logic [4:0]       slot_edges [SLOTS];
    logic [SLOTS-1:0] slot_seen;
    logic [2:0]       slot_offset [SLOTS];
    logic             shared_last;

    for (genvar m = 0; m < SLOTS; m++) begin : slot
        localparam int FIXED = 3;

        logic [5:0] window;
        logic [4:0] edges;

        if (m == 0) begin : fixed
            assign window = filtered[FIXED-3 +: 6];
        end else begin : moving
            assign window = (boundary == 2'd0) ? filtered[4*m-3 +: 6]
                          : (boundary == 2'd1) ? filtered[4*m-2 +: 6]
                          : (boundary == 2'd2) ? filtered[4*m-1 +: 6]
                          :                      filtered[4*m   +: 6];
        end

        assign edges         = window[4:0] ^ window[5:1];
        assign slot_bit[m]   = window[5];
        assign slot_edges[m] = edges;
    end

    // Sample B + 2 of one bit is sample B - 2 of the next. A transition first
    // seen there by the earlier bit is not counted again by the later one, or a
    // crossing 1.5 samples late would also read 2.5 samples early.
    logic [SLOTS-1:0] slot_used;

    assign slot_used = {{(SLOTS-2){1'b1}}, ~skip_first, extra_first};

    always_comb begin
        logic       shared;
        logic [4:0] masked;
        shared = shared_last && !boundary_moved && !skip_first && !extra_first;
        for (int m = 0; m < SLOTS; m++) begin
            masked = slot_edges[m];
            if (shared && m != 0) masked[0] = 1'b0;
            slot_seen[m] = |masked;
            casez (masked)
                5'b????1: slot_offset[m] = 3'd0;
                5'b???10: slot_offset[m] = 3'd1;
                5'b??100: slot_offset[m] = 3'd2;
                5'b?1000: slot_offset[m] = 3'd3;
                default:  slot_offset[m] = 3'd4;
            endcase
            if (slot_used[m]) shared = slot_seen[m] && slot_offset[m] == 3'd4;
        end
    end

    // bits and errors of the word
    logic [8:0]       bits_next;
    logic [3:0]       count_next;
    logic [3:0]       seen_next;
    logic signed [6:0] sum_next;
    logic [19:0]      offsets_next;

    always_comb begin
        if (extra_first) begin
            bits_next  = slot_bit;
            count_next = 4'd9;
        end else if (skip_first) begin
            bits_next  = {2'b00, slot_bit[8:2]};
            count_next = 4'd7;
        end else begin
            bits_next  = {1'b0, slot_bit[8:1]};
            count_next = 4'd8;
        end
        seen_next    = '0;
        sum_next     = '0;
        offsets_next = '0;
        for (int m = 0; m < SLOTS; m++) begin
            if (slot_used[m] && slot_seen[m]) begin
                seen_next = seen_next + 4'd1;
                sum_next  = sum_next + 7'(2 * int'(slot_offset[m]) - 5);
                offsets_next[4*slot_offset[m] +: 4] = offsets_next[4*slot_offset[m] +: 4] + 4'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits          <= '0;
            bit_count     <= '0;
            transitions   <= '0;
            error_sum     <= '0;
            offset_counts <= '0;
            shared_last   <= 1'b0;
        end else begin
            shared_last   <= slot_seen[SLOTS-1] && slot_offset[SLOTS-1] == 3'd4;
            bits          <= bits_next;
            bit_count     <= count_next;
            transitions   <= seen_next;
            error_sum     <= sum_next;
            offset_counts <= offsets_next;
        end
    end

endmodule

`default_nettype wire
