// Small design of the OpenSTA derate test (tests/derate.rs): four covered
// cell types in derate_core, and a kit buffer that no project library holds.

module derate_core (clk, rst_n, a, b, y, q);
  input clk, rst_n, a, b;
  output y, q;
  wire n0, n1, n2, qn;
  sg13g2_inv_1 u_inv0 (.A(a), .Y(n0));
  sg13g2_inv_1 u_inv1 (.A(n0), .Y(n1));
  sg13g2_nand2_1 u_nand (.A(n1), .B(b), .Y(n2));
  sg13g2_nor2_1 u_nor (.A(n2), .B(a), .Y(y));
  sg13g2_dfrbp_1 u_flop (.CLK(clk), .RESET_B(rst_n), .D(y), .Q(q), .Q_N(qn));
endmodule

module derate_case (clk, rst_n, a, b, y, z);
  input clk, rst_n, a, b;
  output y, z;
  wire q;
  derate_core core (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .y(y), .q(q));
  sg13g2_buf_1 u_buf (.A(q), .X(z));
endmodule
