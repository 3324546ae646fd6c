// A small netlist of Omwell cells for the OpenSTA read test.
module sta_small (a, b, clk, rst_n, y);
  input a, b, clk, rst_n;
  output y;
  wire an, n1, q;
  omw_inv_1 u1 (.A(a), .Y(an));
  omw_nand2_1 u2 (.A(an), .B(b), .Y(n1));
  omw_dfrtp_1 u3 (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q));
  omw_buf_4 u4 (.A(q), .X(y));
endmodule
