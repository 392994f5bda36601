// ==============================================================================
// ormatch_word_enable.sv    word enable from the sampled clk_word
// ==============================================================================

`default_nettype none

module ormatch_word_enable (
    input  wire logic clk_rt,
    input  wire logic rst_n,
    input  wire logic clk_word,
    output logic      word_enable,
    output logic      word_enable_next
);

    // clk_word is launched from clk_rt like the words, so it is sampled on
    // the falling edge, in the middle of its window. The enable rises on a
    // sample of 1 after one of 0 and is registered, so its wide net starts
    // at a flop and is timed at one period.
    logic rt_clock_fall;
    logic rt_clock;
    logic rt_word_enable;

    always_ff @(negedge clk_rt or negedge rst_n) begin
        if (!rst_n) rt_clock_fall <= 1'b0;
        else        rt_clock_fall <= clk_word;
    end

    always_ff @(posedge clk_rt or negedge rst_n) begin
        if (!rst_n) begin
            rt_clock       <= 1'b0;
            rt_word_enable <= 1'b0;
        end else begin
            rt_clock       <= rt_clock_fall;
            rt_word_enable <= word_enable_next;
        end
    end

    assign word_enable      = rt_word_enable;
    assign word_enable_next = rt_clock_fall & ~rt_clock;

`ifndef SYNTHESIS
    // ------------------------------------------------------------------------
    // Multicycle of two between word registers
    // ------------------------------------------------------------------------

    // The enable is never high in two cycles running, and it alternates
    // while the samples of clk_word alternate.
    logic       enable_last;
    logic [2:0] samples;
    logic [2:0] history_valid;

    always_ff @(posedge clk_rt or negedge rst_n) begin
        if (!rst_n) begin
            enable_last   <= 1'b0;
            samples       <= '0;
            history_valid <= '0;
        end else begin
            enable_last   <= rt_word_enable;
            samples       <= {samples[1:0], rt_clock_fall};
            history_valid <= {history_valid[1:0], 1'b1};
            assert (!(rt_word_enable && enable_last))
                else $error("word_enable high in two successive clk_rt cycles");
            if (history_valid[2] && samples[0] != samples[1] && samples[1] != samples[2])
                assert (rt_word_enable != enable_last)
                    else $error("word_enable does not alternate while clk_word toggles");
        end
    end
`endif

endmodule

`default_nettype wire
