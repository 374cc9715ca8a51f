// A three-cell netlist for the worst-slack function of itemweave/verify/crosscheck.py:
// a -> inv_1 -> detsff_1.D (captured on both clock edges), detsff_1.Q -> buf_1 -> q.
module mini (clk, a, q);
  input clk;
  input a;
  output q;
  wire n1;
  wire n2;
  sky130_iw_sc_hd__inv_1 u_inv (.A(a), .Y(n1));
  sky130_iw_sc_hd__detsff_1 u_ff (.D(n1), .CLK(clk), .Q(n2));
  sky130_iw_sc_hd__buf_1 u_buf (.A(n2), .X(q));
endmodule
