// Inversions, buffers and a small fan-out for the mapping check.
module niscale_design (a, b, c, y_inverted, y_restored, y_passed, y_fanout_1, y_fanout_2, y_fanout_3);
  input a, b, c;
  output y_inverted, y_restored, y_passed, y_fanout_1, y_fanout_2, y_fanout_3;

  assign y_inverted = ~a;
  assign y_restored = ~(~b);
  assign y_passed = a;

  assign y_fanout_1 = ~c;
  assign y_fanout_2 = ~c;
  assign y_fanout_3 = c;
endmodule
