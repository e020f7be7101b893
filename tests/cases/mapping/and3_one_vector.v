// The and3 netlist that Yosys mapped onto ss_100C_1v60_cut.lib, edited so that nand2_1 _3_ takes 1'b1 in place of c, so y differs from the RTL at a=1 b=1 c=0 only.

module and3(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire ab_n;
  sky130_fd_sc_hd__clkinv_8 _2_ (
    .A(ab_n),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(1'b1),
    .B(_0_),
    .Y(_1_)
  );
  sky130_fd_sc_hd__clkinv_8 _4_ (
    .A(_1_),
    .Y(y)
  );
  sky130_fd_sc_hd__clkinv_8 u_load (
    .A(ab_n)
  );
  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(a),
    .B(b),
    .Y(ab_n)
  );
endmodule
