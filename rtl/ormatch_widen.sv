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
    logic [15:0] newer;
    logic [31:0] pair;

    // word clock phase
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) toggle <= 1'b0;
        else             toggle <= ~toggle;
    end

    // The pair is loaded on the clk_rt edge half a word after a clk_word edge,
    // so clk_word samples it in the middle of its two-period window.
    always_ff @(posedge clk_rt or negedge rst_rt_n) begin
        if (!rst_rt_n) begin
            toggle_seen <= 1'b0;
            newer       <= '0;
            pair        <= '0;
        end else begin
            toggle_seen <= toggle;
            newer       <= word;
            if (toggle_seen != toggle) pair <= {word, newer};
        end
    end

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            wide     <= '0;
            previous <= '0;
        end else begin
            wide     <= pair;
            previous <= wide[31:24];
        end
    end

endmodule

`default_nettype wire
