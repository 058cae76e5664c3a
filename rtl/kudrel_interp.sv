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
  // j = number of inner breakpoints at or below y, 0..15.
  always_comb begin
    j = '0;
    for (int k = 1; k < NBREAK - 1; k++)
      if (y >= X_W'(Y0 + DY * k)) j = j + 4'd1;
  end

  logic signed [15:0] r;       // y - y_j, U
  logic signed [12:0] dt;      // t1 - t0
  logic signed [47:0] step, triple, prod;
  always_comb begin
    r    = 16'(y) - 16'(Y0 + DY * int'(j));
    dt   = 13'(t1) - 13'(t0);
    step = 48'(dt) * 48'(r);

    // RECIP = 13107 = 3 x 0x1111 as three adders; a constant multiplier
    // maps to one adder per set bit, eight here.
    triple = step + (step <<< 1);
    triple = triple + (triple <<< 4);
    prod   = triple + (triple <<< 8) + (48'sd1 <<< (RECIP_SH - 1));
    x    = sat_x(48'(t0) + (prod >>> RECIP_SH));
  end
endmodule
