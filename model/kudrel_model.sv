// ============================================================================
// kudrel_model.sv  real-number model of the converter's stages
// ============================================================================
// Each stage k samples x, decides d against its two thresholds, and leaves
//
//   y = R_k,d(x + n)
//
// for the next stage, where R_k,d is the stage's measured residue curve for
// decision d (block runs at this corner and mode, settling to the next
// stage's sampling instant included) and n a seeded draw of its
// input-referred noise. Stage 1 samples x1 = vin + e(vin, dvin/dt), the
// sampler's dynamic error fitted on core 1 tracking a sine (s = dvin/dt).
//
// Odd stages sample at CLK falling and even stages and the flash at CLK
// rising, as in the converter, so the decision bits reach kudrel_correct
// with the transistor run's timing.
`timescale 1ns/1ps
module kudrel_model #(
  parameter int MAXPTS = 64
) (
  input  logic       CLK,
  input  logic       RUN,
  output logic [1:0] D1, D2, D3, D4, D5,   // {P, N}
  output logic [2:0] F                     // {F3, F2, F1}
);
  // ------------------------------------------------------------ parameters
  real vref;
  real th_p [1:5], th_n [1:5];      // comparator thresholds, V
  real sigma [1:5];                 // input-referred noise, V rms
  int  npts [1:5][3];               // points of each curve (decision index 0..2)
  real cx [1:5][3][MAXPTS], cy [1:5][3][MAXPTS];
  real lo_a [1:5][3], lo_b [1:5][3], hi_a [1:5][3], hi_b [1:5][3];  // end lines y = a x + b
  real fl_lo, fl_mid, fl_hi;        // flash thresholds, V
  real e0, e_x, e_s, e_xs, e_xxs;   // sampler error, e = e0 + e_x x + (e_s + e_xs x + e_xxs x^2) s
  int  seed;

  // stimulus
  real vin [$], slope [$];
  int  sample;

  // ------------------------------------------------------------ file reading
  function automatic void need(input int got, input int want, input string what);
    if (got != want) $fatal(1, "kudrel_model: cannot read %s", what);
  endfunction

  initial begin
    string path;
    int fd, n;
    real a, b, c, e;
    if (!$value$plusargs("model=%s", path)) $fatal(1, "kudrel_model: no +model");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kudrel_model: cannot open %s", path);
    need($fscanf(fd, "%f %d", vref, seed), 2, "vref and seed");
    // Icarus scans into plain variables only
    for (int k = 1; k <= 5; k++) begin
      need($fscanf(fd, "%f %f %f", a, b, c), 3, "thresholds and noise");
      th_p[k] = a;  th_n[k] = b;  sigma[k] = c;
      for (int d = 0; d < 3; d++) begin
        need($fscanf(fd, "%d", n), 1, "point count");
        if (n < 2 || n > MAXPTS) $fatal(1, "kudrel_model: %0d points", n);
        npts[k][d] = n;
        for (int i = 0; i < n; i++) begin
          need($fscanf(fd, "%f %f", a, b), 2, "curve point");
          cx[k][d][i] = a;  cy[k][d][i] = b;
        end
        need($fscanf(fd, "%f %f %f %f", a, b, c, e), 4, "end lines");
        lo_a[k][d] = a;  lo_b[k][d] = b;  hi_a[k][d] = c;  hi_b[k][d] = e;
      end
    end
    need($fscanf(fd, "%f %f %f", fl_lo, fl_mid, fl_hi), 3, "flash thresholds");
    need($fscanf(fd, "%f %f %f %f %f", e0, e_x, e_s, e_xs, e_xxs), 5, "sampler error fit");
    $fclose(fd);

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "kudrel_model: no +stimulus");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kudrel_model: cannot open %s", path);
    while ($fscanf(fd, "%f %f", a, b) == 2) begin
      vin.push_back(a);
      slope.push_back(b);
    end
    $fclose(fd);
    if (vin.size() == 0) $fatal(1, "kudrel_model: empty stimulus");
  end

  // ------------------------------------------------------------ stage equations
  function automatic int decide(input int k, input real x);
    if (x > th_p[k]) return 1;
    if (x < th_n[k]) return -1;
    return 0;
  endfunction

  function automatic real residue(input int k, input int d, input real x);
    int i = d + 1;
    int last = npts[k][i] - 1;
    if (x < cx[k][i][0]) return lo_a[k][i] * x + lo_b[k][i];
    if (x > cx[k][i][last]) return hi_a[k][i] * x + hi_b[k][i];
    for (int j = 0; j < last; j++)
      if (x <= cx[k][i][j + 1])
        return cy[k][i][j] + (cy[k][i][j + 1] - cy[k][i][j]) * (x - cx[k][i][j])
               / (cx[k][i][j + 1] - cx[k][i][j]);
    return cy[k][i][last];
  endfunction

  function automatic real noise(input int k);
    if (sigma[k] == 0.0) return 0.0;
    return sigma[k] * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic logic [1:0] bits(input int d);
    return {d > 0, d < 0};
  endfunction

  // ------------------------------------------------------------ pipeline
  real y1, y2, y3, y4, y5;      // residues held for the next stage
  int  d [1:5];
  int  f;

  initial begin
    {D1, D2, D3, D4, D5} = '0;
    F = 3'b001;
    y1 = 0.0;  y2 = 0.0;  y3 = 0.0;  y4 = 0.0;  y5 = 0.0;
    sample = 0;
  end

  // stages 1, 3, 5
  always @(negedge CLK) if (RUN) begin
    real x1, x3, x5, v, s;
    v  = sample < vin.size() ? vin[sample] : vin[vin.size() - 1];
    s  = sample < vin.size() ? slope[sample] : 0.0;
    x1 = v + e0 + e_x * v + (e_s + e_xs * v + e_xxs * v * v) * s;
    x3 = y2;
    x5 = y4;
    d[1] = decide(1, x1);  y1 = residue(1, d[1], x1 + noise(1));
    d[3] = decide(3, x3);  y3 = residue(3, d[3], x3 + noise(3));
    d[5] = decide(5, x5);  y5 = residue(5, d[5], x5 + noise(5));
    #1 D1 = bits(d[1]);  D3 = bits(d[3]);  D5 = bits(d[5]);
    sample = sample + 1;
  end

  // stages 2, 4 and the flash
  always @(posedge CLK) if (RUN) begin
    real x2, x4;
    x2 = y1;
    x4 = y3;
    d[2] = decide(2, x2);  y2 = residue(2, d[2], x2 + noise(2));
    d[4] = decide(4, x4);  y4 = residue(4, d[4], x4 + noise(4));
    f = int'(y5 > fl_lo) + int'(y5 > fl_mid) + int'(y5 > fl_hi);
    #1 D2 = bits(d[2]);  D4 = bits(d[4]);
    F = {f > 2, f > 1, f > 0};
  end
endmodule
