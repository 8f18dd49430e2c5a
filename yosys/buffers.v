// A pass-through and a small fan-out of buffers, for a library that holds no inverter.
module niscale_design (a, c, y_passed, y_fanout_1, y_fanout_2, y_fanout_3);
  input a, c;
  output y_passed, y_fanout_1, y_fanout_2, y_fanout_3;

  assign y_passed = a;

  assign y_fanout_1 = c;
  assign y_fanout_2 = c;
  assign y_fanout_3 = c;
endmodule
