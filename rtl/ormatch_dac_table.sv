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

    // Each step keeps its code and the codes to the next step, so that the
    // lookup needs no subtraction.
    logic [5:0] step_code [16];
    logic [5:0] span      [16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 16; i++) begin
                step_code[i] <= '0;
                span[i]      <= '0;
            end
        end else if (clear) begin
            for (int i = 0; i < 16; i++) begin
                step_code[i] <= '0;
                span[i]      <= '0;
            end
        end else if (record) begin
            step_code[record_step] <= record_code;
            span[record_step]      <= '0;
            if (record_step != 4'd0)
                span[record_step - 4'd1] <= (record_code > step_code[record_step - 4'd1])
                                          ? record_code - step_code[record_step - 4'd1] : 6'd0;
        end
    end

    // linear within a step, on the top four bits of the fraction
    logic [3:0] step;
    logic [3:0] fraction;
    logic [9:0] product;
    logic [6:0] sum;

    assign step     = phase[13:10];
    assign fraction = phase[9:6];
    assign product  = span[step] * fraction + 10'd8;
    assign sum      = {1'b0, step_code[step]} + {1'b0, product[9:4]};
    assign code     = sum[6] ? 6'd63 : sum[5:0];

    // The last bits of the fraction and of the product are below one code.
    logic unused;
    assign unused = ^{phase[5:0], product[3:0]};

endmodule

`default_nettype wire
