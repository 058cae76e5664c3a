// -----------------------------------------------------------------------------
// kudrel_correct.sv: correction top, tables to DOUT
// -----------------------------------------------------------------------------
// Aligns the 13 decision bits of each sample, rebuilds x4 from the
// nominal-weight back end (stages 4, 5 and the flash), then inverts stages 3,
// 2 and 1 through their tables, one pipeline register each, and rounds x1 to
// DOUT (10-bit two's complement, LSB/4, saturating) with OVR when |x1| > Vref.
// SPEED selects the table bank. A sample whose stage 1 tracks from CLK rising
// edge n appears on DOUT after rising edge n + 9 (LATENCY in kudrel.rtl).
module kudrel_correct
  import kudrel_pkg::*;
(
  input  logic              CLK,
  input  logic              RST_N,
  input  logic              SPEED,
  input  logic [1:0]        D1, D2, D3, D4, D5,  // {P, N}
  input  logic [2:0]        F,                   // {F3, F2, F1}
  input  logic [9:0]        TBL_ADDR,
  input  logic [WORD_W-1:0] TBL_DATA,
  input  logic              TBL_WE,
  output logic [WORD_W-1:0] TBL_Q,
  output logic [DOUT_W-1:0] DOUT,
  output logic              OVR,
  output logic              DVALID
);
  logic [1:0] a_d1, a_d2, a_d3, a_d4, a_d5;
  logic [2:0] a_f;
  kudrel_align u_align (.CLK, .RST_N, .D1, .D2, .D3, .D4, .D5, .F,
                        .q_d1(a_d1), .q_d2(a_d2), .q_d3(a_d3), .q_d4(a_d4), .q_d5(a_d5), .q_f(a_f));

  // Decision as a signed value -1, 0, +1.
  function automatic logic signed [2:0] dval(input logic [1:0] pn);
    return 3'(signed'({1'b0, pn[1]})) - 3'(signed'({1'b0, pn[0]}));
  endfunction

  logic signed [WORD_W-1:0] g, t3_0, t3_1, t2_0, t2_1, t1_0, t1_1;
  logic [3:0] j3, j2, j1;
  logic [1:0] p3_d1, p3_d2, p3_d3, p2_d1, p2_d2, p1_d1;
  logic signed [X_W-1:0] x4_q, x3, x3_q, x2, x2_q, x1, x1_q;

  kudrel_tables u_tables (.CLK, .RST_N, .TBL_ADDR, .TBL_DATA, .TBL_WE, .TBL_Q, .bank(SPEED),
                          .dec3(dec_idx(p3_d3)), .dec2(dec_idx(p2_d2)), .dec1(dec_idx(p1_d1)),
                          .j3, .j2, .j1, .t3_0, .t3_1, .t2_0, .t2_1, .t1_0, .t1_1, .g);

  // Back end: y5 = (2f - 3) 256 U; x5 = y5 g + d5 Vref/2; x4 = x5 g + d4 Vref/2.
  // y5 is one of +/-256 and +/-768, so y5 g is g or 3 g, signed and shifted,
  // which saves a multiplier.
  logic [1:0] fcode;
  logic signed [X_W-1:0] x5, x4;
  logic signed [47:0] m5, p5, p4;
  always_comb begin
    fcode = 2'(a_f[0]) + 2'(a_f[1]) + 2'(a_f[2]);
    m5 = (fcode == 2'd0 || fcode == 2'd3) ? 48'(g) + (48'(g) <<< 1) : 48'(g);
    p5 = ((fcode[1] ? m5 : -m5) <<< 8) + (48'sd1 <<< (G_SH - 1));
    x5 = sat_x((p5 >>> G_SH) + 48'(dval(a_d5)) * HALF_VREF);
    p4 = 48'(x5) * 48'(g) + (48'sd1 <<< (G_SH - 1));
    x4 = sat_x((p4 >>> G_SH) + 48'(dval(a_d4)) * HALF_VREF);
  end

  kudrel_interp u_i3 (.y(x4_q), .j(j3), .t0(t3_0), .t1(t3_1), .x(x3));
  kudrel_interp u_i2 (.y(x3_q), .j(j2), .t0(t2_0), .t1(t2_1), .x(x2));
  kudrel_interp u_i1 (.y(x2_q), .j(j1), .t0(t1_0), .t1(t1_1), .x(x1));

  logic [4:0] valid;  // one bit a pipeline register: align word, x4, x3, x2, x1
  logic signed [X_W-1:0] dout_r;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      {x4_q, x3_q, x2_q, x1_q} <= '0;
      {p3_d1, p3_d2, p3_d3, p2_d1, p2_d2, p1_d1} <= {2'b00, 2'b00, 2'b00, 2'b00, 2'b00, 2'b00};
      valid <= '0;
      DOUT <= '0; OVR <= 1'b0; DVALID <= 1'b0;
    end else begin
      x4_q <= x4;  p3_d1 <= a_d1; p3_d2 <= a_d2; p3_d3 <= a_d3;
      x3_q <= x3;  p2_d1 <= p3_d1; p2_d2 <= p3_d2;
      x2_q <= x2;  p1_d1 <= p2_d1;
      x1_q <= x1;
      DOUT <= DOUT_W'(dout_sat(x1_q));
      OVR  <= (x1_q > X_W'(VREF)) || (x1_q < -X_W'(VREF));
      valid  <= {valid[3:0], 1'b1};
      DVALID <= &valid;
    end

  // Round x1 (U) to LSB/4 and saturate to 10 bits.
  function automatic logic signed [DOUT_W-1:0] dout_sat(input logic signed [X_W-1:0] v);
    logic signed [X_W:0] q;
    q = (X_W+1)'(v) + (X_W+1)'(2);
    q = q >>> 2;
    if (q > 511) return 10'sd511;
    if (q < -512) return -10'sd512;
    return q[DOUT_W-1:0];
  endfunction
endmodule
