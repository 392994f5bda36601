// ==============================================================================
// reset_tb_small.sv         reset checker test on the small netlist
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

    logic       clk     = 1'b0;
    logic       rst_n;
    logic       d       = 1'b1;
    logic [1:0] q;
    logic [1:0] unknown = '0;
    int         checks  = 0;

    ormatch_logic dut (.clk, .rst_n, .d, .q);

    task automatic check();
        for (int i = 0; i < 2; i++)
            if (q[i] === 1'bx || q[i] === 1'bz) unknown[i] = 1'b1;
        checks++;
    endtask

    // one check in reset, one after a clock and release
    initial begin
        rst_n = 1'b0;
        #1 check();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
        rst_n = 1'b1;
        #1 check();
        $display("reset_tb checks %0d unknown %b async_dll_rst 1", checks, unknown);
        $finish;
    end

endmodule
