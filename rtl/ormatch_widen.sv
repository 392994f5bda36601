// ==============================================================================
// ormatch_widen.sv          two retimed words into one wide word
// ==============================================================================

`default_nettype none

module ormatch_widen (
    input  wire logic        clk_rt,
    input  wire logic        clk_word,
    input  wire logic        rst_rt_n,
    input  wire logic        rst_word_n,
    input  wire logic [15:0] word,
    output logic      [31:0] wide,
    output logic      [7:0]  previous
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

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            wide     <= '0;
            previous <= '0;
        end else begin
            wide     <= {word, first};
            previous <= wide[31:24];
        end
    end

endmodule

`default_nettype wire
