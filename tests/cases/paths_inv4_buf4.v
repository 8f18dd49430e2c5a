// sg13g2_inv_4 into sg13g2_buf_4 into sg13g2_inv_4, the CI sample's cells without sg13g2_inv_1, timed by
// OpenSTA and simulated in ngspice; the gate times it wherever the library holds both cells.
module paths_inv4_buf4 (a, y);
  input a;
  output y;
  wire n1, n2;

  sg13g2_inv_4 stage1 (.A(a), .Y(n1));
  sg13g2_buf_4 stage2 (.A(n1), .X(n2));
  sg13g2_inv_4 stage3 (.A(n2), .Y(y));
endmodule
