// Six sg13g2_inv_1 in a chain with light loads, which stay within inv_1's max_capacitance and its input
// within max_transition at every corner of 0.2 V and up (the heavier chain crosses them at typ_0p20V_125C).
module paths_inv1_light (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_1 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_1 stage3 (.A(n2), .Y(n3));
  sg13g2_inv_1 stage4 (.A(n3), .Y(n4));
  sg13g2_inv_1 stage5 (.A(n4), .Y(n5));
  sg13g2_inv_1 stage6 (.A(n5), .Y(y));
endmodule
