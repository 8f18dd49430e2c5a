// Five sg13g2_inv_1 in a chain at a fanout of one, with no wire but on the output.
module paths_inv1_fo1 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_1 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_1 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_1 stage4 (.A(n3), .Y(n4));
  sg13g2_inv_1 stage5 (.A(n4), .Y(y));
endmodule
