// ==============================================================================
// reset_missing.sv          one register left out of its reset branch
// ==============================================================================

`default_nettype none

module reset_missing (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic [3:0] d,
    output logic      [3:0] kept,
    output logic      [3:0] left
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kept <= '0;
        end else begin
            kept <= d;
            left <= kept;
        end
    end

endmodule

`default_nettype wire
