// ==============================================================================
// ormatch_elastic.sv        16-bit elastic buffer to bytes
// ==============================================================================

`default_nettype none

module ormatch_elastic (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       word_enable,
    input  wire logic       enable,
    input  wire logic [8:0] bits,
    input  wire logic [3:0] bit_count,
    output logic      [7:0] rx_data,
    output logic            rx_valid,
    output logic            overflow
);

    logic [15:0] stored;
    logic [4:0]  fill;

    logic [8:0]  masked;
    logic [24:0] merged;
    logic [4:0]  filled;
    logic [4:0]  kept;

    always_comb begin
        masked = bits & ~(9'h1ff << bit_count);
        merged = {9'd0, stored} | (25'(masked) << fill);
        filled = fill + 5'(bit_count);
        kept   = (filled > 5'd16) ? 5'd16 : filled;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stored   <= '0;
            fill     <= '0;
            rx_data  <= '0;
            rx_valid <= 1'b0;
            overflow <= 1'b0;
        end else if (word_enable && !enable) begin
            stored   <= '0;
            fill     <= '0;
            rx_valid <= 1'b0;
        end else if (word_enable) begin
            // A second net gain of a bit with the buffer at 8 would need 17 bits:
            // the newest bit is dropped and the overflow flag set.
            if (filled > 5'd16) overflow <= 1'b1;
            if (kept >= 5'd8) begin
                rx_data  <= merged[7:0];
                rx_valid <= 1'b1;
                stored   <= merged[23:8] & ~(16'hffff << (kept - 5'd8));
                fill     <= kept - 5'd8;
            end else begin
                rx_valid <= 1'b0;
                stored   <= merged[15:0];
                fill     <= kept;
            end
        end
    end

    logic unused;
    assign unused = merged[24];

endmodule

`default_nettype wire
