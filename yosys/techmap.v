// Hand mapping of the yosys inverter and buffer gates onto the written cells that map.tcl names.

`ifdef NISCALE_INVERTER
module \$_NOT_ (A, Y);
  input A;
  output Y;
  `NISCALE_INVERTER _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
`endif

module \$_BUF_ (A, Y);
  input A;
  output Y;
`ifdef NISCALE_BUFFER
  `NISCALE_BUFFER _TECHMAP_REPLACE_ (.A(A), .X(Y));
`else
  wire middle;
  `NISCALE_INVERTER first (.A(A), .Y(middle));
  `NISCALE_INVERTER second (.A(middle), .Y(Y));
`endif
endmodule
