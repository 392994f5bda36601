// ==============================================================================
// ormatch_widen.sv          two retimed words, filtered, into one word
// ==============================================================================

`default_nettype none

module ormatch_widen (
    input  wire logic        clk_rt,
    input  wire logic        clk_word,
    input  wire logic        rst_rt_n,
    input  wire logic        rst_word_n,
    input  wire logic [15:0] word,
    output logic      [37:0] filtered,
    output logic      [36:0] changes
);

    logic        toggle;
    logic        toggle_seen;
    logic [15:0] first;

    // word clock phase
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) toggle <= 1'b0;
        else             toggle <= ~toggle;
    end

    // The first word of a pair is held from the clk_rt edge half a word after
    // a clk_word edge until the next such edge, so clk_word never samples it
    // as it changes; the second is taken straight from the retimer.
    always_ff @(posedge clk_rt or negedge rst_rt_n) begin
        if (!rst_rt_n) begin
            toggle_seen <= 1'b0;
            first       <= '0;
        end else begin
            toggle_seen <= toggle;
            if (toggle_seen != toggle) first <= word;
        end
    end

    // Samples 0 to 7 are the last eight of the previous word. An isolated
    // sample is dropped, and the changes between filtered samples are taken
    // here, before the register, to keep them out of the finder's cycle.
    logic [7:0]  previous;
    logic [38:0] raw;
    logic [37:0] filtered_next;

    assign raw = {word[14:0], first, previous};

    always_comb begin
        filtered_next[0] = raw[0];
        for (int i = 1; i < 38; i++)
            filtered_next[i] = (raw[i-1] & raw[i]) | (raw[i] & raw[i+1]) | (raw[i-1] & raw[i+1]);
    end

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            filtered <= '0;
            changes  <= '0;
            previous <= '0;
        end else begin
            filtered <= filtered_next;
            changes  <= filtered_next[36:0] ^ filtered_next[37:1];
            previous <= word[15:8];
        end
    end

endmodule

`default_nettype wire
