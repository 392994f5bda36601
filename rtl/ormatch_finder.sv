// ==============================================================================
// ormatch_finder.sv         transition finder and bit picker
// ==============================================================================

`default_nettype none

module ormatch_finder (
    input  wire logic              clk,
    input  wire logic              rst_n,
    input  wire logic              word_enable,
    input  wire logic       [37:0] filtered,
    input  wire logic       [36:0] changes,
    input  wire logic       [1:0]  boundary,
    input  wire logic              skip_first,
    input  wire logic              extra_first,
    input  wire logic              boundary_moved,
    input  wire logic              falling_only,
    output logic            [8:0]  bits,
    output logic            [3:0]  bit_count,
    output logic            [3:0]  transitions,
    output logic signed     [6:0]  error_sum,
    output logic            [3:0]  loop_transitions,
    output logic signed     [6:0]  loop_error_sum,
    output logic            [19:0] offset_counts,
    output logic            [19:0] rise_counts
);

    localparam int SLOTS = 9;

    // Slot m holds the bit whose boundary sample is 4 m + b. Slot 0 is used
    // only in the word after b wraps from 0 to 3, so its boundary is fixed at 3.
    // Change d of a window (B - 3 + d to B - 2 + d) is a transition first seen
    // at B - 2 + d, and the pick is B + 2.
    logic [SLOTS-1:0] slot_bit;
    logic [4:0]       slot_edges [SLOTS];
    logic [SLOTS-1:0] slot_seen;
    logic [2:0]       slot_offset [SLOTS];
    logic             shared_last;

    for (genvar m = 0; m < SLOTS; m++) begin : slot
        localparam int FIXED = 3;

        if (m == 0) begin : fixed
            assign slot_edges[m] = changes[FIXED-3 +: 5];
            assign slot_bit[m]   = filtered[FIXED+2];
        end else begin : moving
            assign slot_edges[m] = (boundary == 2'd0) ? changes[4*m-3 +: 5]
                                 : (boundary == 2'd1) ? changes[4*m-2 +: 5]
                                 : (boundary == 2'd2) ? changes[4*m-1 +: 5]
                                 :                      changes[4*m   +: 5];
            assign slot_bit[m]   = (boundary == 2'd0) ? filtered[4*m+2]
                                 : (boundary == 2'd1) ? filtered[4*m+3]
                                 : (boundary == 2'd2) ? filtered[4*m+4]
                                 :                      filtered[4*m+5];
        end
    end

    // Sample B + 2 of one bit is sample B - 2 of the next. A transition there
    // belongs to the earlier bit (offset 4, 1.5 samples late) when that bit
    // saw none before it, and to the later bit (offset 0) only otherwise. If
    // the later bit took it, a crossing 1.5 samples late would read 2.5
    // samples early and the calibration would step the wrong way.
    // The earlier bit's own B - 2 sample is judged after its mask, so the
    // decision ripples along the slots. Judged on the raw changes, two late
    // crossings in a row (as in 0-1-0) counted the second one twice.
    logic [SLOTS-1:0] slot_used;
    logic [4:0]       slot_masked [SLOTS];
    logic [SLOTS-1:0] slot_before;
    logic             carried;

    assign slot_used = {{(SLOTS-2){1'b1}}, ~skip_first, extra_first};
    assign carried   = shared_last && !boundary_moved && !skip_first && !extra_first;

    for (genvar m = 0; m < SLOTS; m++) begin : count
        logic shared;

        if (m == 0) begin : first
            assign shared = 1'b0;
        end else if (m == 1) begin : second
            assign shared = extra_first ? ~slot_before[0] : carried;
        end else begin : later
            assign shared = slot_used[m-1] ? ~slot_before[m-1] : 1'b0;
        end

        assign slot_masked[m] = {slot_edges[m][4:1], slot_edges[m][0] & ~shared};
        assign slot_before[m] = |slot_masked[m][3:0];
        assign slot_seen[m]   = slot_used[m] & |slot_masked[m];

        always_comb begin
            casez (slot_masked[m])
                5'b????1: slot_offset[m] = 3'd0;
                5'b???10: slot_offset[m] = 3'd1;
                5'b??100: slot_offset[m] = 3'd2;
                5'b?1000: slot_offset[m] = 3'd3;
                default:  slot_offset[m] = 3'd4;
            endcase
        end
    end

    // bits and errors of the word: the error sum in half samples is
    // 2 (sum of offsets) - 5 (transitions), offsets 0 to 4 from B - 2.
    // The loop's own sum leaves out the rising transitions when falling_only
    // is set. Where the sampler's falling data edges reach the flops far
    // later than its rising ones, the two polarities cancel across the gap,
    // so a loop on both has no gain there and drifts.
    logic [8:0]        bits_next;
    logic [3:0]        count_next;
    logic [3:0]        seen_next;
    logic [5:0]        offset_total;
    logic signed [6:0] sum_next;
    logic [19:0]       offsets_next;
    logic [19:0]       rises_next;
    logic [3:0]        loop_seen_next;
    logic [5:0]        loop_offset_total;
    logic signed [6:0] loop_sum_next;
    logic              loop_edge;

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
        seen_next         = '0;
        offset_total      = '0;
        loop_seen_next    = '0;
        loop_offset_total = '0;
        for (int m = 0; m < SLOTS; m++) begin
            loop_edge         = slot_seen[m] && !(falling_only && slot_bit[m]);
            seen_next         = seen_next + 4'(slot_seen[m]);
            offset_total      = offset_total + (slot_seen[m] ? 6'(slot_offset[m]) : 6'd0);
            loop_seen_next    = loop_seen_next + 4'(loop_edge);
            loop_offset_total = loop_offset_total + (loop_edge ? 6'(slot_offset[m]) : 6'd0);
        end
        // A bit's first transition is rising when the bit it leads to is a one
        for (int d = 0; d < 5; d++) begin
            offsets_next[4*d +: 4] = '0;
            rises_next[4*d +: 4]   = '0;
            for (int m = 0; m < SLOTS; m++) begin
                offsets_next[4*d +: 4] = offsets_next[4*d +: 4] + 4'(slot_seen[m] && slot_offset[m] == 3'(d));
                rises_next[4*d +: 4]   = rises_next[4*d +: 4]
                                       + 4'(slot_seen[m] && slot_bit[m] && slot_offset[m] == 3'(d));
            end
        end
        sum_next      = 7'($signed({1'b0, offset_total, 1'b0}) - 8'sd5 * $signed({4'd0, seen_next}));
        loop_sum_next = 7'($signed({1'b0, loop_offset_total, 1'b0}) - 8'sd5 * $signed({4'd0, loop_seen_next}));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits             <= '0;
            bit_count        <= '0;
            transitions      <= '0;
            error_sum        <= '0;
            loop_transitions <= '0;
            loop_error_sum   <= '0;
            offset_counts    <= '0;
            rise_counts      <= '0;
            shared_last      <= 1'b0;
        end else if (word_enable) begin
            shared_last      <= ~slot_before[SLOTS-1];
            bits             <= bits_next;
            bit_count        <= count_next;
            transitions      <= seen_next;
            error_sum        <= sum_next;
            loop_transitions <= loop_seen_next;
            loop_error_sum   <= loop_sum_next;
            offset_counts    <= offsets_next;
            rise_counts      <= rises_next;
        end
    end

endmodule

`default_nettype wire
