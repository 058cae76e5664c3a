// kudrel_align: gathers the decisions of one input sample. Odd stages latch
// near CLK falling and are captured on CLK rising; stage 2, stage 4 and the
// flash latch near CLK rising and are captured on CLK falling, half a period
// after each decision. Delay lines then line every bit up with the flash code,
// the last to arrive, so that q_* holds one sample after each rising edge.
module kudrel_align (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] D1, D2, D3, D4, D5,   // {P, N} of each stage
  input  logic [2:0] F,                    // flash thermometer F3 F2 F1
  output logic [1:0] q_d1, q_d2, q_d3, q_d4, q_d5,
  output logic [2:0] q_f
);
  logic [1:0] d1_a, d1_b, d1_c, d3_a, d3_b, d5_a;  // rising-edge captures and delays
  logic [1:0] d2_n, d4_n;                          // falling-edge captures
  logic [2:0] f_n;
  logic [1:0] d2_a, d2_b, d4_a;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      d2_n <= '0; d4_n <= '0; f_n <= '0;
    end else begin
      d2_n <= D2; d4_n <= D4; f_n <= F;
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      {d1_a, d1_b, d1_c, d3_a, d3_b, d5_a, d2_a, d2_b, d4_a} <= '0;
      {q_d1, q_d2, q_d3, q_d4, q_d5} <= '0;
      q_f <= 3'b001;  // mid code until the first sample arrives
    end else begin
      d1_a <= D1;  d1_b <= d1_a; d1_c <= d1_b;
      d2_a <= d2_n; d2_b <= d2_a;
      d3_a <= D3;  d3_b <= d3_a;
      d4_a <= d4_n;
      d5_a <= D5;
      q_d1 <= d1_c; q_d2 <= d2_b; q_d3 <= d3_b; q_d4 <= d4_a; q_d5 <= d5_a;
      q_f  <= f_n;
    end
endmodule
