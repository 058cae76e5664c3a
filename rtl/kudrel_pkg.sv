// kudrel correction: shared constants. Units: U = Vref/1024 (LSB/16); stage
// values are 14-bit signed counts of U, table words 12-bit signed counts of U.
package kudrel_pkg;
  localparam int WORD_W  = 12;    // table word
  localparam int X_W     = 14;    // stage value x, y
  localparam int NBREAK  = 17;    // breakpoints per table
  localparam int Y0      = -1280; // first breakpoint, -1.25 Vref
  localparam int DY      = 160;   // breakpoint step, 5 Vref/32
  localparam int RECIP   = 13107; // round(2^21 / DY): r / DY as a multiply
  localparam int RECIP_SH = 21;
  localparam int G_SH    = 11;    // g = 1/w in units of 2^-11
  localparam int G_IDEAL = 1024;  // w = 2.0 at reset
  localparam int HALF_VREF = 512;
  localparam int VREF    = 1024;
  localparam int DOUT_W  = 10;

  // Saturate a wide signed value to X_W bits.
  function automatic logic signed [X_W-1:0] sat_x(input logic signed [47:0] v);
    if (v > 48'sd8191) return 14'sd8191;
    if (v < -48'sd8192) return -14'sd8192;
    return v[X_W-1:0];
  endfunction

  // Decision {P, N} as a table index: 0 for -1, 1 for 0, 2 for +1.
  function automatic logic [1:0] dec_idx(input logic [1:0] pn);
    case (pn)
      2'b10: return 2'd2;
      2'b01: return 2'd0;
      default: return 2'd1;  // 00, and 11 which a stage cannot give
    endcase
  endfunction

  // Ideal inverse word (G = 2): y_j/2 + d Vref/2.
  function automatic logic signed [WORD_W-1:0] ideal_word(input int dec, input int j);
    return WORD_W'((Y0 + DY * j) / 2 + (dec - 1) * HALF_VREF);
  endfunction
endpackage
