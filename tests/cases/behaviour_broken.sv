// Model source with a syntax error, for the failed-build test.
module toubra (
  output real vout
);
  assign vout = 1.0 +;
endmodule
