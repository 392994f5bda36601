// ==============================================================================
// reset_tb.sv               output bits after rst_n, Icarus
// ==============================================================================

`timescale 1ns/1ps
`default_nettype none

module reset_tb;

    localparam int OUTPUTS = 52;
    localparam int WORDS   = 64;

    logic        clk_rt   = 1'b0;
    logic        clk_word = 1'b0;
    logic        pclk     = 1'b0;
    logic        run      = 1'b0;
    logic        rst_n;
    logic        presetn;
    logic [15:0] word     = 16'h0f0f;
    logic        dll_lock = 1'b0;
    logic        psel     = 1'b0;
    logic        penable  = 1'b0;
    logic        pwrite   = 1'b0;
    logic [5:0]  paddr    = 6'd0;
    logic [31:0] pwdata   = 32'd0;

    logic        dll_rst;
    logic [2:0]  ctle_code;
    logic [5:0]  phase_code;
    logic [7:0]  rx_data;
    logic        rx_valid;
    logic [31:0] prdata;
    logic        pready;

    ormatch_logic dut (.*);

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    int                 checks  = 0;
    logic               async_set;

    assign outputs = {dll_rst, ctle_code, phase_code, rx_data, rx_valid, prdata, pready};

    task automatic check();
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        checks++;
    endtask

    // clocks, started only after the clockless reset check
    always #1.6  if (run) clk_rt = ~clk_rt;
    always @(posedge clk_rt) clk_word <= ~clk_word;
    always #3.65 if (run) pclk = ~pclk;

    // a moving sample pattern
    always @(posedge clk_rt) word <= {word[14:0], word[15] ^ word[13]};

    // Both resets start unknown and fall at time zero, as at power-up.
    initial begin
        rst_n   = 1'b0;
        presetn = 1'b0;

        // reset with no clock: every output must be known and dll_rst set
        #5;
        check();
        async_set = (dll_rst === 1'b1);

        // clocks in reset
        run = 1'b1;
        repeat (8) @(posedge clk_word);
        check();

        // released, one check a word
        rst_n   = 1'b1;
        presetn = 1'b1;
        repeat (WORDS) begin
            @(negedge clk_word);
            check();
        end

        // An APB read of STATUS on the way. The bus is driven and checked on
        // falling pclk edges, because at a rising edge the RTL and the netlist
        // resolve the race with the registers in different orders.
        @(negedge pclk);
        psel  = 1'b1;
        paddr = 6'h04;
        @(negedge pclk);
        penable = 1'b1;
        repeat (32) begin
            @(negedge pclk);
            check();
            if (pready === 1'b1) break;
        end
        psel    = 1'b0;
        penable = 1'b0;

        // rst_n again between clock edges: dll_rst must follow at once
        @(negedge clk_word);
        #0.5;
        rst_n = 1'b0;
        #0.01;
        check();
        async_set = async_set && (dll_rst === 1'b1);

        $display("reset_tb checks %0d unknown %b async_dll_rst %0d", checks, unknown, async_set);
        $finish;
    end

endmodule

`default_nettype wire
