// ==============================================================================
// ormatch_sync.sv           two-flop synchroniser
// ==============================================================================

`default_nettype none

module ormatch_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  wire logic clk,
    input  wire logic rst_n,
    input  wire logic enable,
    input  wire logic d,
    output logic      q
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= RESET_VALUE;
            q    <= RESET_VALUE;
        end else if (enable) begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule

`default_nettype wire
