// Hand mapping of the yosys inverter and buffer gates onto the written cells.

module \$_NOT_ (A, Y);
  input A;
  output Y;
  sg13g2_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_BUF_ (A, Y);
  input A;
  output Y;
`ifdef NISCALE_BUFFER
  sg13g2_buf_1 _TECHMAP_REPLACE_ (.A(A), .X(Y));
`else
  wire middle;
  sg13g2_inv_1 first (.A(A), .Y(middle));
  sg13g2_inv_1 second (.A(middle), .Y(Y));
`endif
endmodule
