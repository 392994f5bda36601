// ==============================================================================
// ormatch_tb.sv             logic bench top with the word clock divider
// ==============================================================================

`default_nettype none

// clk_word is divided from clk_rt here, as the sampler's divider does, so it
// rises after the clk_rt flops have updated, in every simulator.
module ormatch_tb #(
    parameter int GAIN_NUMERATOR = 3,
    parameter int GAIN_SHIFT     = 5,
    parameter int FORWARD_WORDS  = 2
) (
    input  wire logic        clk_rt,
    input  wire logic        rst_n,
    input  wire logic [15:0] word,
    input  wire logic        dll_lock,
    output logic             clk_word,
    output logic             dll_rst,
    output logic      [2:0]  ctle_code,
    output logic      [5:0]  phase_code,
    output logic      [7:0]  rx_data,
    output logic             rx_valid,
    input  wire logic        pclk,
    input  wire logic        presetn,
    input  wire logic        psel,
    input  wire logic        penable,
    input  wire logic        pwrite,
    input  wire logic [5:0]  paddr,
    input  wire logic [31:0] pwdata,
    output logic      [31:0] prdata,
    output logic             pready
);

    initial clk_word = 1'b0;

    always @(posedge clk_rt) clk_word <= ~clk_word;

    ormatch_logic #(
        .GAIN_NUMERATOR(GAIN_NUMERATOR), .GAIN_SHIFT(GAIN_SHIFT), .FORWARD_WORDS(FORWARD_WORDS)
    ) dut (.*);

endmodule

`default_nettype wire
