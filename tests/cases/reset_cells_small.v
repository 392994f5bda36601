// ==============================================================================
// reset_cells_small.v       behavioural cells for the reset checker tests
// ==============================================================================

`timescale 1ns/10ps

module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
    output reg Q;
    input      CLK, D, RESET_B;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) Q <= 1'b0;
        else          Q <= D;
endmodule

module sg13g2_sdfbbp_1 (Q, Q_N, CLK, D, RESET_B, SCD, SCE, SET_B);
    output reg Q;
    output     Q_N;
    input      CLK, D, RESET_B, SCD, SCE, SET_B;
    assign Q_N = ~Q;
    always @(posedge CLK or negedge RESET_B or negedge SET_B)
        if (!RESET_B)    Q <= 1'b0;
        else if (!SET_B) Q <= 1'b1;
        else             Q <= SCE ? SCD : D;
endmodule

module sg13g2_dlhq_1 (Q, D, GATE);
    output reg Q;
    input      D, GATE;
    always @* if (GATE) Q = D;
endmodule

module sg13g2_inv_1 (Y, A);
    output Y;
    input  A;
    assign Y = ~A;
endmodule

module sg13g2_tiehi (L_HI);
    output L_HI;
    assign L_HI = 1'b1;
endmodule

module sg13g2_tielo (L_LO);
    output L_LO;
    assign L_LO = 1'b0;
endmodule
