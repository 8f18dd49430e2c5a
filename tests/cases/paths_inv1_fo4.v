// Five sg13g2_inv_1 in a chain, each driving the next and three side inverters: a fanout of four.
module paths_inv1_fo4 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4;
  wire d1_1, d1_2, d1_3;
  wire d2_1, d2_2, d2_3;
  wire d3_1, d3_2, d3_3;
  wire d4_1, d4_2, d4_3;
  wire d5_1, d5_2, d5_3;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_1 side1_1 (.A(n1), .Y(d1_1));
  sg13g2_inv_1 side1_2 (.A(n1), .Y(d1_2));
  sg13g2_inv_1 side1_3 (.A(n1), .Y(d1_3));
  sg13g2_inv_1 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_1 side2_1 (.A(n2), .Y(d2_1));
  sg13g2_inv_1 side2_2 (.A(n2), .Y(d2_2));
  sg13g2_inv_1 side2_3 (.A(n2), .Y(d2_3));
  sg13g2_inv_1 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_1 side3_1 (.A(n3), .Y(d3_1));
  sg13g2_inv_1 side3_2 (.A(n3), .Y(d3_2));
  sg13g2_inv_1 side3_3 (.A(n3), .Y(d3_3));
  sg13g2_inv_1 stage4 (.A(n3), .Y(n4));
  sg13g2_inv_1 side4_1 (.A(n4), .Y(d4_1));
  sg13g2_inv_1 side4_2 (.A(n4), .Y(d4_2));
  sg13g2_inv_1 side4_3 (.A(n4), .Y(d4_3));
  sg13g2_inv_1 stage5 (.A(n4), .Y(y));
  sg13g2_inv_1 side5_1 (.A(y), .Y(d5_1));
  sg13g2_inv_1 side5_2 (.A(y), .Y(d5_2));
  sg13g2_inv_1 side5_3 (.A(y), .Y(d5_3));
endmodule
