// Omwell demonstration block: an LFSR, a counter, an accumulator and a CRC-8,
// plus one instance of each row cell that synthesis would not pick by itself
// (drive strengths, clock buffer, latch, ties, the sense latch). Instances named keep_* are
// marked dont_touch in the flow so sizing and buffer removal leave them alone.
module omw_demo (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       en,
  input  wire       din,
  input  wire [1:0] sel,
  input  wire       gate,
  output reg  [7:0] dout,
  output wire       crc_ok,
  output wire       chain_out,
  output wire       dlat,
  output wire       tie_hi,
  output wire       tie_lo,
  // the sense latch: its own clock, the compared voltages and its bias current
  input  wire       sense_clk,
  input  wire       inp,
  input  wire       inn,
  input  wire       ibias,
  output wire       sense_q,
  output wire       sense_qn
);
  reg [15:0] lfsr;
  reg [7:0]  cnt;
  reg [7:0]  acc;
  reg [7:0]  crc;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= 16'hACE1;
      cnt  <= 8'd0;
      acc  <= 8'd0;
      crc  <= 8'd0;
    end else begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      if (en) begin
        cnt <= cnt + 8'd1;
        acc <= acc + (lfsr[7:0] ^ cnt);
      end
      // CRC-8 (x^8 + x^2 + x + 1) over din
      crc <= {crc[6:0], 1'b0} ^ ((crc[7] ^ din) ? 8'h07 : 8'h00);
    end
  end

  always @(*) begin
    case (sel)
      2'd0: dout = acc;
      2'd1: dout = cnt;
      2'd2: dout = lfsr[15:8];
      default: dout = crc;
    endcase
  end
  assign crc_ok = ~|crc;

  // One of each drive strength in a chain: an even number of inversions
  wire [8:0] c;
  omw_buf_1    keep_buf_1    (.A(din),  .X(c[0]));
  omw_buf_2    keep_buf_2    (.A(c[0]), .X(c[1]));
  omw_buf_4    keep_buf_4    (.A(c[1]), .X(c[2]));
  omw_buf_8    keep_buf_8    (.A(c[2]), .X(c[3]));
  omw_inv_1    keep_inv_1    (.A(c[3]), .Y(c[4]));
  omw_inv_2    keep_inv_2    (.A(c[4]), .Y(c[5]));
  omw_inv_4    keep_inv_4    (.A(c[5]), .Y(c[6]));
  omw_inv_8    keep_inv_8    (.A(c[6]), .Y(c[7]));
  omw_clkbuf_1 keep_clkbuf_1 (.A(c[7]), .X(chain_out));

  // The latch, explicit nand2/nor2/aoi21/mux2, and the ties
  wire l0, l1, l2;
  omw_nand2_1 keep_nand2_1 (.A(acc[0]), .B(cnt[0]), .Y(l0));
  omw_nor2_1  keep_nor2_1  (.A(l0), .B(lfsr[0]), .Y(l1));
  omw_aoi21_1 keep_aoi21_1 (.A1(l1), .A2(crc[0]), .B1(en), .Y(l2));
  wire l3;
  omw_mux2_1  keep_mux2_1  (.A0(l2), .A1(din), .S(sel[0]), .X(l3));
  omw_dlhq_1  keep_dlhq_1  (.D(l3), .GATE(gate), .Q(dlat));
  omw_tiehi   keep_tiehi   (.HI(tie_hi));
  omw_tielo   keep_tielo   (.LO(tie_lo));
  omw_senselatch_1 keep_senselatch_1 (.CLK(sense_clk), .INP(inp), .INN(inn), .IBIAS(ibias),
                                      .Q(sense_q), .QN(sense_qn));
endmodule
