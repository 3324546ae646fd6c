// Yosys latch mapping onto Omwell's latch (transparent while GATE is high)
module $_DLATCH_P_ (input E, input D, output Q);
  omw_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_ (input E, input D, output Q);
  wire en;
  omw_inv_1 _TECHMAP_REPLACE_inv (.A(E), .Y(en));
  omw_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(en), .Q(Q));
endmodule
