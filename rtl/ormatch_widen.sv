// ==============================================================================
// ormatch_widen.sv          two retimed words, filtered, into one word
// ==============================================================================

`default_nettype none

module ormatch_widen (
    input  wire logic        clk_rt,
    input  wire logic        rst_rt_n,
    input  wire logic        rst_n,
    input  wire logic        word_enable,
    input  wire logic [15:0] word,
    output logic      [37:0] filtered,
    output logic      [36:0] changes
);

    // The retimer launches word 0.05 to 0.5 ns after clk_rt, so it is
    // captured on the falling edge, in the middle of its window, and the
    // input hold race needs no delay cells. The first word of a pair is the
    // capture one period before the word register loads; the second is the
    // capture half a period before, which keeps the pairing of the two-clock
    // logic.
    logic [15:0] rt_word_fall;
    logic [15:0] rt_first;

    // The capture leaves reset with the clk_rt synchroniser, ahead of the
    // word registers, so that the wide word reset never meets the falling
    // edge in half a period.
    always_ff @(negedge clk_rt or negedge rst_rt_n) begin
        if (!rst_rt_n) rt_word_fall <= '0;
        else           rt_word_fall <= word;
    end

    always_ff @(posedge clk_rt or negedge rst_rt_n) begin
        if (!rst_rt_n) rt_first <= '0;
        else           rt_first <= rt_word_fall;
    end

    // Samples 0 to 7 are the last eight of the previous word. An isolated
    // sample is dropped, and the changes between filtered samples are taken
    // here, before the register, to keep them out of the finder's cycle.
    logic [7:0]  previous;
    logic [38:0] raw;
    logic [37:0] filtered_next;

    assign raw = {rt_word_fall[14:0], rt_first, previous};

    always_comb begin
        filtered_next[0] = raw[0];
        for (int i = 1; i < 38; i++)
            filtered_next[i] = (raw[i-1] & raw[i]) | (raw[i] & raw[i+1]) | (raw[i-1] & raw[i+1]);
    end

    always_ff @(posedge clk_rt or negedge rst_n) begin
        if (!rst_n) begin
            filtered <= '0;
            changes  <= '0;
            previous <= '0;
        end else if (word_enable) begin
            filtered <= filtered_next;
            changes  <= filtered_next[36:0] ^ filtered_next[37:1];
            previous <= rt_word_fall[15:8];
        end
    end

endmodule

`default_nettype wire
