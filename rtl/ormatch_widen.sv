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

    // The retimer launches word 0.05 to 0.5 ns after clk_rt at the port,
    // and the falling edge of clk_rt is no middle of that window: the clock
    // is high for 2.10 to 2.31 ns of its 3.2 ns period, so a falling-edge
    // capture behind the logic's own tree would take the next word at the
    // slow corner. The word is taken on the rising edge one period after
    // its launch, as the two-clock logic did, and the flow repairs the input
    // hold race against the tree.
    logic [15:0] rt_first;

    always_ff @(posedge clk_rt or negedge rst_rt_n) begin
        if (!rst_rt_n) rt_first <= '0;
        else           rt_first <= word;
    end

    // Samples 0 to 7 are the last eight of the previous word. An isolated
    // sample is dropped, and the changes between filtered samples are taken
    // here, before the register, to keep them out of the finder's cycle.
    logic [7:0]  previous;
    logic [38:0] raw;
    logic [37:0] filtered_next;

    assign raw = {word[14:0], rt_first, previous};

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
            previous <= word[15:8];
        end
    end

endmodule

`default_nettype wire
