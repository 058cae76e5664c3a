// kudrel_interp: one stage's piecewise-linear inverse x = T(y). The segment
// index j goes out to the table, which returns its two ends t0 = T[j] and
// t1 = T[j+1]; beyond the ends the end segments extrapolate (no clamp).
module kudrel_interp
  import kudrel_pkg::*;
(
  input  logic signed [X_W-1:0]    y,
  output logic        [3:0]        j,
  input  logic signed [WORD_W-1:0] t0, t1,
  output logic signed [X_W-1:0]    x
);
  // j = number of inner breakpoints at or below y, 0..15. The comparisons form
  // a thermometer code, so j is decoded from its edge rather than counted.
  logic [NBREAK-2:1] above;
  always_comb begin
    for (int k = 1; k < NBREAK - 1; k++)
      above[k] = y >= X_W'(Y0 + DY * k);
    j[3] = above[8];
    j[2] = above[4] & ~above[8] | above[12];
    j[1] = above[2] & ~above[4] | above[6] & ~above[8] | above[10] & ~above[12] | above[14];
    j[0] = above[1] & ~above[2] | above[3] & ~above[4] | above[5] & ~above[6] | above[7] & ~above[8]
         | above[9] & ~above[10] | above[11] & ~above[12] | above[13] & ~above[14] | above[15];
  end

  // Widths follow the value ranges (r -6912..7071, |dt r| < 2^25, prod < 2^39),
  // so a wider word would not change x.
  logic signed [13:0] r;       // y - y_j, U
  logic signed [12:0] dt;      // t1 - t0
  logic signed [25:0] step;
  logic signed [27:0] triple;  // 3 step
  logic signed [31:0] tri17;   // 51 step
  logic signed [39:0] prod;    // 13107 step, plus the rounding half
  logic signed [19:0] sum;
  always_comb begin
    r    = 14'(16'(y) - 16'(Y0 + DY * int'(j)));
    dt   = 13'(t1) - 13'(t0);
    step = 26'(dt) * 26'(r);

    // RECIP = 13107 = 3 x 0x1111 as three adders; a constant multiplier
    // maps to one adder per set bit, eight here.
    triple = 28'(step) + (28'(step) <<< 1);
    tri17  = 32'(triple) + (32'(triple) <<< 4);
    prod   = 40'(tri17) + (40'(tri17) <<< 8) + (40'sd1 <<< (RECIP_SH - 1));
    sum    = 20'(t0) + 20'(prod >>> RECIP_SH);
    x      = sat_x(48'(sum));
  end
endmodule
