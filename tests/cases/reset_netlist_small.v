// ==============================================================================
// reset_netlist_small.v     small netlist in the synth step's form
// ==============================================================================

(* top =  1  *)
(* src = "small.sv:1.1" *)
module ormatch_logic(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire _1_;
  wire _2_;
  wire \held.value ;
  assign _1_ = _0_;
  sg13g2_tiehi _3_ (
    .L_HI(_0_)
  );
  sg13g2_tielo _4_ (
    .L_LO(_2_)
  );
  (* src = "small.sv:10.5" *)
  sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(d),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \held.value$_DFFE_PP_  (
    .CLK(clk),
    .D(d),
    .Q(\held.value ),
    .RESET_B(_0_)
  );
  sg13g2_dfrbpq_1 _7_ (
    .CLK(clk),
    .D(\held.value ),
    .Q(q[1]),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbpq_1 _8_ (
    .CLK(clk),
    .D(d),
    .Q(),
    .RESET_B(_1_)
  );
  sg13g2_sdfbbp_1 \count[0]$_DFFSR_PNN_  (
    .CLK(clk),
    .D(d),
    .Q_N(),
    .RESET_B(rst_n),
    .SCD(_2_),
    .SCE(_2_),
    .SET_B(_0_)
  );
  sg13g2_dlhq_1 _9_ (
    .D(d),
    .GATE(clk),
    .Q()
  );
  sg13g2_dfrbpq_1 _10_ (
    .CLK(clk),
    .D(d),
    .Q(),
    .RESET_B(floating)
  );
  sg13g2_inv_1 _11_ (
    .A(d),
    .Y()
  );
endmodule
