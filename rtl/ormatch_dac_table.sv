// ==============================================================================
// ormatch_dac_table.sv      phase_code of every sample step
// ==============================================================================

`default_nettype none

module ormatch_dac_table (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        clear,
    input  wire logic        record,
    input  wire logic [3:0]  record_step,
    input  wire logic [5:0]  record_code,
    input  wire logic [13:0] phase,
    output logic      [5:0]  code
);

    logic [5:0] table_code [16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 16; i++) table_code[i] <= '0;
        end else if (clear) begin
            for (int i = 0; i < 16; i++) table_code[i] <= '0;
        end else if (record) begin
            table_code[record_step] <= record_code;
        end
    end

    // linear between the codes of neighbouring steps
    logic [3:0]  step;
    logic [9:0]  fraction;
    logic [5:0]  low;
    logic [5:0]  high;
    logic [5:0]  span;
    // The low ten bits of the product are the fraction that rounding drops.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] product;
    /* verilator lint_on UNUSEDSIGNAL */

    assign step     = phase[13:10];
    assign fraction = phase[9:0];
    assign low      = table_code[step];
    assign high     = (step == 4'd15) ? low : table_code[step + 4'd1];
    assign span     = (high > low) ? high - low : 6'd0;
    assign product  = span * fraction + 16'd512;
    assign code     = low + product[15:10];

endmodule

`default_nettype wire
