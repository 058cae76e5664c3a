// -----------------------------------------------------------------------------
// kudrel_tables.sv: table and weight words, clock-gated
// -----------------------------------------------------------------------------
// 2 banks x 3 stages x 3 decisions x 17 words of 12 bits, and one weight
// g = 1/w per bank, at TBL_ADDR = {bank, stage[1:0], dec[1:0], j[4:0]} (stage 0,
// dec 0, j 0: the weight). Each stage reads the two ends of its segment j.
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
  // whole memory resets to zero with the kit's reset flop.
  for (genvar b = 0; b < 2; b++) begin : g_bank
    for (genvar s = 0; s < 3; s++) begin : g_stage
      for (genvar d = 0; d < 3; d++) begin : g_dec
        for (genvar j = 0; j < NBREAK; j++) begin : g_word
          localparam logic [WORD_W-1:0] IDEAL = WORD_W'((Y0 + DY * j) / 2 + (d - 1) * HALF_VREF);
          logic gclk;
          logic [WORD_W-1:0] flip;
          sg13g2_lgcp_1 u_gate (.GCLK(gclk), .CLK(CLK),
                                .GATE(TBL_WE && TBL_ADDR == {1'(b), 2'(s + 1), 2'(d), 5'(j)}));
          always_ff @(posedge gclk or negedge RST_N)
            if (!RST_N) flip <= '0;
            else        flip <= TBL_DATA ^ IDEAL;
          always_comb word[b][s][d][j] = flip ^ IDEAL;
        end
      end
    end
  end

  for (genvar b = 0; b < 2; b++) begin : g_weight
    localparam logic [WORD_W-1:0] IDEAL = WORD_W'(G_IDEAL);
    logic gclk;
    logic [WORD_W-1:0] flip;
    sg13g2_lgcp_1 u_gate (.GCLK(gclk), .CLK(CLK), .GATE(TBL_WE && TBL_ADDR == {1'(b), 9'd0}));
    always_ff @(posedge gclk or negedge RST_N)
      if (!RST_N) flip <= '0;
      else        flip <= TBL_DATA ^ IDEAL;
    always_comb weight[b] = flip ^ IDEAL;
  end

  // Correction reads
  // The ends of segment j are one even and one odd word, so each stage reads
  // through one 9-word and one 8-word multiplexer rather than two of 17.
  logic [1:0] dec [3];
  logic [3:0] seg [3];
  logic [WORD_W-1:0] even [3], odd [3], t0 [3], t1 [3];
  always_comb begin
    dec = '{dec1, dec2, dec3};
    seg = '{j1, j2, j3};
    for (int s = 0; s < 3; s++) begin
      even[s] = word[bank][s][dec[s]][{4'((5'(seg[s]) + 5'd1) >> 1), 1'b0}];
      odd[s]  = word[bank][s][dec[s]][{seg[s][3:1], 1'b1}];
      t0[s]   = seg[s][0] ? odd[s] : even[s];
      t1[s]   = seg[s][0] ? even[s] : odd[s];
    end
    {t1_0, t2_0, t3_0} = {t0[0], t0[1], t0[2]};
    {t1_1, t2_1, t3_1} = {t1[0], t1[1], t1[2]};
    g = weight[bank];
  end

  // Read port
  // TBL_Q is registered, so that no path runs from TBL_ADDR to an output pin. It
  // holds the word at the TBL_ADDR of the last CLK rising edge, as it stood
  // before that edge's write, and zero at an address that holds no word.
  wire       a_bank  = TBL_ADDR[9];
  wire [1:0] a_stage = TBL_ADDR[8:7];
  wire [1:0] a_dec   = TBL_ADDR[6:5];
  wire [4:0] a_j     = TBL_ADDR[4:0];
  logic [WORD_W-1:0] read;
  always_comb begin
    read = '0;
    if (a_stage == 2'd0) begin
      if (a_dec == 2'd0 && a_j == 5'd0) read = weight[a_bank];
    end else if (a_dec <= 2'd2 && a_j < 5'(NBREAK))
      read = word[a_bank][a_stage - 2'd1][a_dec][a_j];
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) TBL_Q <= '0;
    else        TBL_Q <= read;
endmodule
