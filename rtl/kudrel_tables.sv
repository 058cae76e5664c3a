// kudrel_tables: 2 banks x 3 stages x 3 decisions x 17 words of 12 bits, and
// one inverse back-end weight g = 1/w per bank. Written one word per CLK
// rising edge through TBL_ADDR = {bank, stage[1:0], dec[1:0], j[4:0]} with
// TBL_WE high (stage 0, dec 0, j 0: the weight). At reset every table holds
// the ideal inverse (G = 2) and g = 1/2, so the output is the raw code.
// Each stage has one read port that returns the two ends of segment j.
module kudrel_tables
  import kudrel_pkg::*;
(
  input  logic                     CLK,
  input  logic                     RST_N,
  input  logic [9:0]               TBL_ADDR,
  input  logic [WORD_W-1:0]        TBL_DATA,
  input  logic                     TBL_WE,
  input  logic                     bank,
  input  logic [1:0]               dec3, dec2, dec1,   // 0: -1, 1: 0, 2: +1
  input  logic [3:0]               j3, j2, j1,
  output logic signed [WORD_W-1:0] t3_0, t3_1, t2_0, t2_1, t1_0, t1_1,
  output logic signed [WORD_W-1:0] g
);
  logic signed [WORD_W-1:0] mem [2][3][3][NBREAK];
  logic signed [WORD_W-1:0] gw  [2];

  wire       a_bank  = TBL_ADDR[9];
  wire [1:0] a_stage = TBL_ADDR[8:7];
  wire [1:0] a_dec   = TBL_ADDR[6:5];
  wire [4:0] a_j     = TBL_ADDR[4:0];

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      for (int b = 0; b < 2; b++) begin
        gw[b] <= WORD_W'(G_IDEAL);
        for (int s = 0; s < 3; s++)
          for (int d = 0; d < 3; d++)
            for (int j = 0; j < NBREAK; j++)
              mem[b][s][d][j] <= ideal_word(d, j);
      end
    end else if (TBL_WE) begin
      if (a_stage == 2'd0) begin
        if (a_dec == 2'd0 && a_j == 5'd0) gw[a_bank] <= TBL_DATA;
      end else if (a_dec <= 2'd2 && a_j < 5'(NBREAK))
        mem[a_bank][a_stage - 2'd1][a_dec][a_j] <= TBL_DATA;
    end

  always_comb begin
    t3_0 = mem[bank][2][dec3][j3];  t3_1 = mem[bank][2][dec3][j3 + 5'd1];
    t2_0 = mem[bank][1][dec2][j2];  t2_1 = mem[bank][1][dec2][j2 + 5'd1];
    t1_0 = mem[bank][0][dec1][j1];  t1_1 = mem[bank][0][dec1][j1 + 5'd1];
    g    = gw[bank];
  end
endmodule
