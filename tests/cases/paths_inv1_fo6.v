// Three sg13g2_inv_1 in a chain whose first two nets each drive 5 more inv_1 (a fanout of 6),
// each of those driving one further inv_1 with its output open. The input transition is inv_1's lattice
// slew after its smallest, the third of its index where the index has added none below it.
module paths_inv1_fo6 (a, y);
  input a;
  output y;
  wire n1, n2;
  wire d1_1, d1_2, d1_3, d1_4, d1_5;
  wire e1_1, e1_2, e1_3, e1_4, e1_5;
  wire d2_1, d2_2, d2_3, d2_4, d2_5;
  wire e2_1, e2_2, e2_3, e2_4, e2_5;

  sg13g2_inv_1 stage1 (.A(a), .Y(n1));
  sg13g2_inv_1 side1_1 (.A(n1), .Y(d1_1));
  sg13g2_inv_1 end1_1 (.A(d1_1), .Y(e1_1));
  sg13g2_inv_1 side1_2 (.A(n1), .Y(d1_2));
  sg13g2_inv_1 end1_2 (.A(d1_2), .Y(e1_2));
  sg13g2_inv_1 side1_3 (.A(n1), .Y(d1_3));
  sg13g2_inv_1 end1_3 (.A(d1_3), .Y(e1_3));
  sg13g2_inv_1 side1_4 (.A(n1), .Y(d1_4));
  sg13g2_inv_1 end1_4 (.A(d1_4), .Y(e1_4));
  sg13g2_inv_1 side1_5 (.A(n1), .Y(d1_5));
  sg13g2_inv_1 end1_5 (.A(d1_5), .Y(e1_5));
  sg13g2_inv_1 stage2 (.A(n1), .Y(n2));
  sg13g2_inv_1 side2_1 (.A(n2), .Y(d2_1));
  sg13g2_inv_1 end2_1 (.A(d2_1), .Y(e2_1));
  sg13g2_inv_1 side2_2 (.A(n2), .Y(d2_2));
  sg13g2_inv_1 end2_2 (.A(d2_2), .Y(e2_2));
  sg13g2_inv_1 side2_3 (.A(n2), .Y(d2_3));
  sg13g2_inv_1 end2_3 (.A(d2_3), .Y(e2_3));
  sg13g2_inv_1 side2_4 (.A(n2), .Y(d2_4));
  sg13g2_inv_1 end2_4 (.A(d2_4), .Y(e2_4));
  sg13g2_inv_1 side2_5 (.A(n2), .Y(d2_5));
  sg13g2_inv_1 end2_5 (.A(d2_5), .Y(e2_5));
  sg13g2_inv_1 stage3 (.A(n2), .Y(y));
endmodule
