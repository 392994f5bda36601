// ==============================================================================
// ormatch_prbs7.sv          PRBS7 checker of the recovered bytes
// ==============================================================================

`default_nettype none

module ormatch_prbs7 (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        word_enable,
    input  wire logic        clear,
    input  wire logic [7:0]  data,
    input  wire logic        valid,
    output logic             in_sync,
    output logic      [31:0] errors,
    output logic      [31:0] checked
);

    // x^7 + x^6 + 1: each bit is the XOR of the bits 6 and 7 before it. Out
    // of sync the history is loaded from the line; in sync it runs free, so a
    // line error counts once.
    logic [6:0] history;
    logic [5:0] good_run;

    logic [6:0] history_next;
    logic [3:0] error_count;
    logic       all_good;

    always_comb begin
        logic [6:0] line;
        logic       predicted;
        history_next = history;
        line         = history;
        error_count  = '0;
        for (int i = 0; i < 8; i++) begin
            predicted = history_next[5] ^ history_next[6];
            if (predicted != data[i]) error_count = error_count + 4'd1;
            line         = {line[5:0], data[i]};
            history_next = in_sync ? {history_next[5:0], predicted} : line;
        end
        all_good = error_count == 4'd0;
    end

    // The byte's result is counted one word later, to keep the XOR chain
    // and the 32-bit counters in separate cycles.
    logic [3:0] byte_errors;
    logic       byte_good;
    logic       byte_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            good_run    <= '0;
            in_sync     <= 1'b0;
            errors      <= '0;
            checked     <= '0;
            byte_errors <= '0;
            byte_good   <= 1'b0;
            byte_valid  <= 1'b0;
        end else if (word_enable && clear) begin
            good_run   <= '0;
            in_sync    <= 1'b0;
            errors     <= '0;
            checked    <= '0;
            byte_valid <= 1'b0;
        end else if (word_enable) begin
            byte_valid <= valid;
            if (valid) begin
                history     <= history_next;
                byte_errors <= error_count;
                byte_good   <= all_good && history != 7'd0;
            end
            if (byte_valid) begin
                if (in_sync) begin
                    if (errors  <= 32'hffff_fff7) errors  <= errors + 32'(byte_errors);
                    else                          errors  <= 32'hffff_ffff;
                    if (checked <= 32'hffff_fff7) checked <= checked + 32'd8;
                    else                          checked <= 32'hffff_ffff;
                    // a burst means the sequence was lost, not a bad line
                    if (byte_errors >= 4'd4) begin
                        in_sync  <= 1'b0;
                        good_run <= '0;
                    end
                end else if (byte_good) begin
                    good_run <= good_run + 6'd1;
                    if (good_run == 6'd3) in_sync <= 1'b1;
                end else begin
                    good_run <= '0;
                end
            end
        end
    end

endmodule

`default_nettype wire
