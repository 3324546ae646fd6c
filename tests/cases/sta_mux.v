// One omw_mux2_1 for the OpenSTA test of the Liberty's conditional (when) arcs.
module sta_mux (a0, a1, s, x);
  input a0, a1, s;
  output x;
  omw_mux2_1 u1 (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
