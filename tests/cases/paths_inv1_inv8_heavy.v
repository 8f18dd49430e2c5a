// sg13g2_inv_1 straight into sg13g2_inv_8, which drives a heavy load.
module paths_inv1_inv8_heavy (a, y);
  input a;
  output y;
  wire n1;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_8 stage2 (.A(n1), .Y(y));
endmodule
