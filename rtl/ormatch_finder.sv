// ==============================================================================
// ormatch_finder.sv         transition finder and bit picker
// ==============================================================================

`default_nettype none

module ormatch_finder #(
    parameter int GAIN_NUMERATOR = 3,
    parameter int GAIN_SHIFT     = 5
) (
    input  wire logic              clk,
    input  wire logic              rst_n,
    input  wire logic              word_enable,
    input  wire logic       [37:0] filtered,
    input  wire logic       [36:0] changes,
    input  wire logic       [1:0]  boundary,
    input  wire logic              skip_first,
    input  wire logic              extra_first,
    input  wire logic              boundary_still,
    input  wire logic              falling_only,
    input  wire logic              direction_up,
    output logic            [8:0]  bits,
    output logic            [3:0]  bit_count,
    output logic            [3:0]  transitions,
    output logic signed     [6:0]  error_sum,
    output logic            [3:0]  loop_transitions,
    output logic signed     [6:0]  loop_error_sum,
    output logic signed     [6:0]  loop_error_negated,
    output logic                   toward_negated,
    output logic                   second_negated,
    output logic            [3:0]  gain_first,
    output logic            [3:0]  gain_second,
    output logic                   gain_second_on,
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
    // crossings in a row (as in 0-1-0) counted the second one twice. The
    // ripple is formed for every boundary case at once from the changes, and
    // the boundary picks one at the end, beside the windows' own select.
    logic [SLOTS-1:0] slot_used;
    logic [4:0]       slot_masked [SLOTS];
    logic [SLOTS-1:0] case_shared [4];
    logic [3:0]       case_last;
    logic             carried;
    logic             carried_next;

    assign slot_used = {{(SLOTS-2){1'b1}}, ~skip_first, extra_first};

    // The mask is carried into a word whose boundary did not move, and the
    // register takes that straight from the move being made.
    assign carried_next = case_last[boundary] && boundary_still;

    // A slot passes the mask on when it saw nothing at B - 1 to B + 1, and
    // sets it when it saw nothing at B - 2 either. The slots' terms are
    // combined in a prefix tree, so the mask entering the first moving slot
    // meets them only at the end.
    for (genvar b = 0; b < 4; b++) begin : boundary_case
        logic [SLOTS-1:0] sets;
        logic [SLOTS-1:0] passes;
        logic             first_shared;
        logic [SLOTS-1:0] shared;
        logic [SLOTS-1:0] group_sets   [4];
        logic [SLOTS-1:0] group_passes [4];

        for (genvar m = 0; m < SLOTS; m++) begin : slot_terms
            logic [3:0] edges;
            logic       used;

            if (m == 0) begin : fixed
                assign edges = changes[0 +: 4];
            end else begin : moving
                assign edges = changes[4*m-3+b +: 4];
            end

            // the last slot's term makes the mask carried into the next word
            assign used      = (m == SLOTS - 1) ? 1'b1 : slot_used[m];
            assign sets[m]   = used & ~(|edges[3:1]) & ~edges[0];
            assign passes[m] = used & ~(|edges[3:1]);
        end

        // slot 0 is never masked itself
        assign first_shared = extra_first ? ~(|changes[0 +: 4]) : carried;

        always_comb begin
            group_sets[0]   = sets;
            group_passes[0] = passes;
            for (int level = 1; level < 4; level++) begin
                for (int m = 0; m < SLOTS; m++) begin
                    if (m - (1 << (level - 1)) >= 1) begin
                        group_sets[level][m]   = group_sets[level-1][m]
                                               | (group_passes[level-1][m] & group_sets[level-1][m - (1 << (level - 1))]);
                        group_passes[level][m] = group_passes[level-1][m] & group_passes[level-1][m - (1 << (level - 1))];
                    end else begin
                        group_sets[level][m]   = group_sets[level-1][m];
                        group_passes[level][m] = group_passes[level-1][m];
                    end
                end
            end
            shared[0] = 1'b0;
            shared[1] = first_shared;
            for (int m = 2; m < SLOTS; m++)
                shared[m] = group_sets[3][m-1] | (group_passes[3][m-1] & first_shared);
        end

        assign case_shared[b] = shared;
        assign case_last[b]   = group_sets[3][SLOTS-1] | (group_passes[3][SLOTS-1] & first_shared);
    end

    for (genvar m = 0; m < SLOTS; m++) begin : count
        logic shared;

        assign shared         = case_shared[boundary][m];
        assign slot_masked[m] = {slot_edges[m][4:1], slot_edges[m][0] & ~shared};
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

    // bits and errors of the word: a transition at offset d (0 to 4 from
    // B - 2) is 2 d - 5 half samples from the balance point, and the sums of
    // those are taken straight, with no count to scale afterwards.
    // The loop's own sum leaves out the rising transitions when falling_only
    // is set. Where the sampler's falling data edges reach the flops far
    // later than its rising ones, the two polarities cancel across the gap,
    // so a loop on both has no gain there and drifts.
    logic [8:0]        bits_next;
    logic [3:0]        count_next;
    logic [3:0]        seen_next;
    logic signed [6:0] sum_next;
    logic [19:0]       offsets_next;
    logic [19:0]       rises_next;
    logic [3:0]        loop_seen_next;
    logic signed [6:0] loop_sum_next;
    logic signed [6:0] loop_negated_next;
    logic              loop_edge;
    logic signed [3:0] slot_error;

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
        sum_next          = '0;
        loop_seen_next    = '0;
        loop_sum_next     = '0;
        loop_negated_next = '0;
        for (int m = 0; m < SLOTS; m++) begin
            loop_edge         = slot_seen[m] && !(falling_only && slot_bit[m]);
            case (slot_offset[m])
                3'd0:    slot_error = -4'sd5;
                3'd1:    slot_error = -4'sd3;
                3'd2:    slot_error = -4'sd1;
                3'd3:    slot_error = 4'sd1;
                default: slot_error = 4'sd3;
            endcase
            seen_next         = seen_next + 4'(slot_seen[m]);
            sum_next          = sum_next + (slot_seen[m] ? 7'(slot_error) : 7'sd0);
            loop_seen_next    = loop_seen_next + 4'(loop_edge);
            loop_sum_next     = loop_sum_next + (loop_edge ? 7'(slot_error) : 7'sd0);
            loop_negated_next = loop_negated_next - (loop_edge ? 7'(slot_error) : 7'sd0);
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
    end

    // ------------------------------------------------------------------------
    // Loop gain of the word, registered here with the sign that turns each
    // shift's error towards the phase correction, so that the accumulator's
    // cycle starts from its two shifts. direction_up only changes while the
    // loop is open. K / n is
    // applied as two shifted copies of the error sum (in half samples), the
    // nearest sum or difference of two powers of two to K 512 / n in Q10
    // steps with four more fraction bits; the largest error is 6 %, at nine
    // transitions.
    // ------------------------------------------------------------------------

    typedef struct packed {
        logic [3:0] first;
        logic [3:0] second;
        logic       second_on;
        logic       subtract;
    } gain_t;

    function automatic gain_t gain_of(input int edges);
        gain_t best;
        int    target;
        int    high;
        int    error;
        int    best_error;
        best   = '0;
        target = (GAIN_NUMERATOR * 512 * 16 * 2 / (edges * (1 << GAIN_SHIFT)) + 1) / 2;
        high   = 0;
        for (int k = 0; k < 15; k++) if ((1 << k) <= target) high = k;
        best.first = 4'(high);
        best_error = target - (1 << high);
        for (int k = 0; k < high; k++) begin
            error = target - (1 << high) - (1 << k);
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error     = error;
                best.second    = 4'(k);
                best.second_on = 1'b1;
                best.subtract  = 1'b0;
            end
            error = (1 << (high + 1)) - (1 << k) - target;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error     = error;
                best.first     = 4'(high + 1);
                best.second    = 4'(k);
                best.second_on = 1'b1;
                best.subtract  = 1'b1;
            end
            best.first = best.subtract ? 4'(high + 1) : 4'(high);
        end
        return best;
    endfunction

    gain_t             gain_next;

    always_comb begin
        gain_next = '0;
        for (int n = 1; n <= 9; n++)
            if (loop_seen_next == 4'(n)) gain_next = gain_of(n);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits               <= '0;
            bit_count          <= '0;
            transitions        <= '0;
            error_sum          <= '0;
            loop_transitions   <= '0;
            loop_error_sum     <= '0;
            loop_error_negated <= '0;
            toward_negated     <= 1'b0;
            second_negated     <= 1'b0;
            gain_first         <= '0;
            gain_second        <= '0;
            gain_second_on     <= 1'b0;
            offset_counts      <= '0;
            rise_counts        <= '0;
            carried            <= 1'b0;
        end else if (word_enable) begin
            carried            <= carried_next;
            bits               <= bits_next;
            bit_count          <= count_next;
            transitions        <= seen_next;
            error_sum          <= sum_next;
            loop_transitions   <= loop_seen_next;
            loop_error_sum     <= loop_sum_next;
            loop_error_negated <= loop_negated_next;
            toward_negated     <= direction_up;
            second_negated     <= direction_up ^ gain_next.subtract;
            gain_first         <= gain_next.first;
            gain_second        <= gain_next.second;
            gain_second_on     <= gain_next.second_on;
            offset_counts      <= offsets_next;
            rise_counts        <= rises_next;
        end
    end

endmodule

`default_nettype wire
