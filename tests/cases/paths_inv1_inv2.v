// inv_1 and inv_2 in turn, a mixed path at the corners where the larger inverters are left out.
module paths_inv1_inv2 (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_2 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_1 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_2 stage4 (.A(n3), .Y(y));
endmodule
