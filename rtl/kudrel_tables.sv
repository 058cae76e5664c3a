// -----------------------------------------------------------------------------
// kudrel_tables.sv: table and weight words, clock-gated
// -----------------------------------------------------------------------------
// 2 banks x 3 stages x 3 decisions x 17 words of 12 bits, and one weight
// g = 1/w per bank, at TBL_ADDR = {bank, stage[1:0], dec[1:0], j[4:0]} (stage 0,
// dec 0, j 0: the weight). Each stage reads the two ends of its segment j.
//
// The storage flops and read multiplexers are kit cells placed by name. Mapped
// by synthesis, the two reads grew to about 20,000 gates that the detailed
// router could not finish.
module kudrel_tables
  import kudrel_pkg::*;
(
  input  logic                     CLK,
  input  logic                     RST_N,
  input  logic [9:0]               TBL_ADDR,
  input  logic [WORD_W-1:0]        TBL_DATA,
  input  logic                     TBL_WE,
  output logic [WORD_W-1:0]        TBL_Q,
  input  logic                     bank,
  input  logic [1:0]               dec3, dec2, dec1,   // 0: -1, 1: 0, 2: +1
  input  logic [3:0]               j3, j2, j1,
  output logic signed [WORD_W-1:0] t3_0, t3_1, t2_0, t2_1, t1_0, t1_1,
  output logic signed [WORD_W-1:0] g
);
  logic [WORD_W-1:0] word [2][3][3][NBREAK];
  logic [WORD_W-1:0] weight [2];

  // Word storage
  // The kit has no enable flop, so every word is clocked through its own
  // sg13g2_lgcp_1. Each flop holds the word XOR its reset value, so that the
  // whole memory resets to zero with the kit's reset flop. A bit whose reset
  // value is 1 is read from Q_N.
  for (genvar b = 0; b < 2; b++) begin : g_bank
    for (genvar s = 0; s < 3; s++) begin : g_stage
      for (genvar d = 0; d < 3; d++) begin : g_dec
        for (genvar j = 0; j < NBREAK; j++) begin : g_word
          localparam logic [WORD_W-1:0] IDEAL = WORD_W'((Y0 + DY * j) / 2 + (d - 1) * HALF_VREF);
          logic gclk;
          logic [WORD_W-1:0] flip;
          sg13g2_lgcp_1 u_gate (.GCLK(gclk), .CLK(CLK),
                                .GATE(TBL_WE && TBL_ADDR == {1'(b), 2'(s + 1), 2'(d), 5'(j)}));
          always_comb flip = TBL_DATA ^ IDEAL;
          kudrel_word #(.INIT(IDEAL)) u_word (.CLK(gclk), .RST_N, .D(flip), .Q(word[b][s][d][j]));
        end
      end
    end
  end

  for (genvar b = 0; b < 2; b++) begin : g_weight
    localparam logic [WORD_W-1:0] IDEAL = WORD_W'(G_IDEAL);
    logic gclk;
    logic [WORD_W-1:0] flip;
    sg13g2_lgcp_1 u_gate (.GCLK(gclk), .CLK(CLK), .GATE(TBL_WE && TBL_ADDR == {1'(b), 9'd0}));
    always_comb flip = TBL_DATA ^ IDEAL;
    kudrel_word #(.INIT(IDEAL)) u_word (.CLK(gclk), .RST_N, .D(flip), .Q(weight[b]));
  end

  // Correction reads
  // The ends of segment j are one even and one odd word, so each stage reads
  // through one 9-word and one 8-word multiplexer rather than two of 17. The
  // bank selects last because SPEED arrives 5 ns into the period.
  logic [1:0] dec [3];
  logic [3:0] seg [3];
  logic [WORD_W-1:0] even [3], odd [3], t0 [3], t1 [3];
  assign dec = '{dec1, dec2, dec3};
  assign seg = '{j1, j2, j3};

  for (genvar s = 0; s < 3; s++) begin : g_read
    wire [3:0] je = 4'((5'(seg[s]) + 5'd1) >> 1);  // even end j = 2 je, 0..8
    wire [2:0] jo = seg[s][3:1];                   // odd end j = 2 jo + 1, 0..7
    logic [WORD_W-1:0] even_b [2], odd_b [2];
    for (genvar b = 0; b < 2; b++) begin : g_bank
      logic [WORD_W-1:0] pe [9], po [8];           // word of the decision at each end
      for (genvar k = 0; k < 9; k++) begin : g_even
        kudrel_mux4 u_pick (.s(dec[s]), .a0(word[b][s][0][2 * k]), .a1(word[b][s][1][2 * k]),
                            .a2(word[b][s][2][2 * k]), .a3(word[b][s][2][2 * k]), .y(pe[k]));
      end
      for (genvar k = 0; k < 8; k++) begin : g_odd
        kudrel_mux4 u_pick (.s(dec[s]), .a0(word[b][s][0][2 * k + 1]), .a1(word[b][s][1][2 * k + 1]),
                            .a2(word[b][s][2][2 * k + 1]), .a3(word[b][s][2][2 * k + 1]), .y(po[k]));
      end
      logic [WORD_W-1:0] e0, e1, o0, o1;
      kudrel_mux4 u_e0 (.s(je[1:0]), .a0(pe[0]), .a1(pe[1]), .a2(pe[2]), .a3(pe[3]), .y(e0));
      kudrel_mux4 u_e1 (.s(je[1:0]), .a0(pe[4]), .a1(pe[5]), .a2(pe[6]), .a3(pe[7]), .y(e1));
      kudrel_mux4 u_e  (.s(je[3:2]), .a0(e0), .a1(e1), .a2(pe[8]), .a3(pe[8]), .y(even_b[b]));
      kudrel_mux4 u_o0 (.s(jo[1:0]), .a0(po[0]), .a1(po[1]), .a2(po[2]), .a3(po[3]), .y(o0));
      kudrel_mux4 u_o1 (.s(jo[1:0]), .a0(po[4]), .a1(po[5]), .a2(po[6]), .a3(po[7]), .y(o1));
      kudrel_mux2 u_o  (.s(jo[2]), .a0(o0), .a1(o1), .y(odd_b[b]));
    end
    kudrel_mux2 u_e (.s(bank), .a0(even_b[0]), .a1(even_b[1]), .y(even[s]));
    kudrel_mux2 u_o (.s(bank), .a0(odd_b[0]), .a1(odd_b[1]), .y(odd[s]));
    assign t0[s] = seg[s][0] ? odd[s] : even[s];
    assign t1[s] = seg[s][0] ? even[s] : odd[s];
  end

  assign {t1_0, t2_0, t3_0} = {t0[0], t0[1], t0[2]};
  assign {t1_1, t2_1, t3_1} = {t1[0], t1[1], t1[2]};
  kudrel_mux2 u_g (.s(bank), .a0(weight[0]), .a1(weight[1]), .y(g));

  // Read port
  // TBL_Q is registered, so that no path runs from TBL_ADDR to an output pin. It
  // holds the word at the TBL_ADDR of the last CLK rising edge, as it stood
  // before that edge's write, and zero at an address that holds no word.
  wire       a_bank  = TBL_ADDR[9];
  wire [1:0] a_stage = TBL_ADDR[8:7];
  wire [1:0] a_dec   = TBL_ADDR[6:5];
  wire [4:0] a_j     = TBL_ADDR[4:0];
  logic [WORD_W-1:0] by_dec [2][3], by_stage [2], found, read;
  for (genvar b = 0; b < 2; b++) begin : g_qbank
    for (genvar s = 0; s < 3; s++) begin : g_qstage
      logic [WORD_W-1:0] by_j [3];
      for (genvar d = 0; d < 3; d++) begin : g_qdec
        logic [WORD_W-1:0] q [4], q16;
        for (genvar k = 0; k < 4; k++) begin : g_q
          kudrel_mux4 u_q (.s(a_j[1:0]), .a0(word[b][s][d][4 * k]), .a1(word[b][s][d][4 * k + 1]),
                           .a2(word[b][s][d][4 * k + 2]), .a3(word[b][s][d][4 * k + 3]), .y(q[k]));
        end
        kudrel_mux4 u_q16 (.s(a_j[3:2]), .a0(q[0]), .a1(q[1]), .a2(q[2]), .a3(q[3]), .y(q16));
        kudrel_mux2 u_q17 (.s(a_j[4]), .a0(q16), .a1(word[b][s][d][16]), .y(by_j[d]));
      end
      kudrel_mux4 u_qd (.s(a_dec), .a0(by_j[0]), .a1(by_j[1]), .a2(by_j[2]), .a3(by_j[2]),
                        .y(by_dec[b][s]));
    end
    kudrel_mux4 u_qs (.s(a_stage), .a0(weight[b]), .a1(by_dec[b][0]), .a2(by_dec[b][1]),
                      .a3(by_dec[b][2]), .y(by_stage[b]));
  end
  kudrel_mux2 u_qb (.s(a_bank), .a0(by_stage[0]), .a1(by_stage[1]), .y(found));

  wire held = a_stage == 2'd0 ? a_dec == 2'd0 && a_j == 5'd0
                              : a_dec <= 2'd2 && a_j < 5'(NBREAK);
  assign read = held ? found : '0;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) TBL_Q <= '0;
    else        TBL_Q <= read;
endmodule

// Word of reset flops, inverted where INIT is 1
module kudrel_word #(
  parameter logic [kudrel_pkg::WORD_W-1:0] INIT = '0
) (
  input  logic                          CLK,
  input  logic                          RST_N,
  input  logic [kudrel_pkg::WORD_W-1:0] D,
  output logic [kudrel_pkg::WORD_W-1:0] Q
);
  for (genvar i = 0; i < kudrel_pkg::WORD_W; i++) begin : g_bit
    if (INIT[i]) begin : g_inv
      sg13g2_dfrbp_1 u_ff (.CLK, .D(D[i]), .RESET_B(RST_N), .Q(), .Q_N(Q[i]));
    end else begin : g_pos
      sg13g2_dfrbpq_1 u_ff (.CLK, .D(D[i]), .RESET_B(RST_N), .Q(Q[i]));
    end
  end
endmodule

// Word-wide kit multiplexers
module kudrel_mux4 (
  input  logic [1:0]                    s,
  input  logic [kudrel_pkg::WORD_W-1:0] a0, a1, a2, a3,
  output logic [kudrel_pkg::WORD_W-1:0] y
);
  for (genvar i = 0; i < kudrel_pkg::WORD_W; i++) begin : g_bit
    sg13g2_mux4_1 u_mux (.A0(a0[i]), .A1(a1[i]), .A2(a2[i]), .A3(a3[i]), .S0(s[0]), .S1(s[1]), .X(y[i]));
  end
endmodule

module kudrel_mux2 (
  input  logic                          s,
  input  logic [kudrel_pkg::WORD_W-1:0] a0, a1,
  output logic [kudrel_pkg::WORD_W-1:0] y
);
  for (genvar i = 0; i < kudrel_pkg::WORD_W; i++) begin : g_bit
    sg13g2_mux2_1 u_mux (.A0(a0[i]), .A1(a1[i]), .S(s), .X(y[i]));
  end
endmodule
