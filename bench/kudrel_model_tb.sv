// ============================================================================
// kudrel_model_tb.sv  real-number model driving the correction RTL
// ============================================================================
// +model=FILE      stage curves, thresholds, noise and sampler fit (kudrel/model.py)
// +stimulus=FILE   one "vin slope" pair a sample, V and V/s
// +tables=FILE     table image written through the TBL port after reset
// +speed=N         the SPEED pin (table bank)
// +edges=FILE      written: R or F and the 13 decision bits at each CLK edge
// +out=FILE        written: index, DOUT, OVR, DVALID at each rising edge
// Rising edge 0 is the one that starts sample 0's tracking, as in the
// transistor run's edge list.
`timescale 1ns/1ps
module kudrel_model_tb;
  logic CLK = 1'b0, RST_N = 1'b1, SPEED = 1'b1, TBL_WE = 1'b0, RUN = 1'b0;
  logic [9:0] TBL_ADDR = '0;
  logic [11:0] TBL_DATA = '0;
  logic [11:0] TBL_Q;
  logic [1:0] D1, D2, D3, D4, D5;
  logic [2:0] F;
  logic [9:0] DOUT;
  logic OVR, DVALID;

  kudrel_model model (.CLK, .RUN, .D1, .D2, .D3, .D4, .D5, .F);
  kudrel_correct dut (.*);

  localparam real HALF = 12.5;
  string tables, edges, out;
  integer fd, fe, fo, speed, addr, data, idx, count;

  task automatic cycle();
    #1 CLK = 1'b1;
    #(HALF - 1) CLK = 1'b0;
    #HALF;
  endtask

  // bits as the flops see them at an edge
  function automatic string row(input string kind);
    return $sformatf("%s %b%b%b%b%b%b%b%b", kind, D1, D2, D3, D4, D5, F[0], F[1], F[2]);
  endfunction

  initial begin
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "no +tables");
    if (!$value$plusargs("edges=%s", edges)) $fatal(1, "no +edges");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
    if (!$value$plusargs("speed=%d", speed)) $fatal(1, "no +speed");
    SPEED = speed[0];
    fe = $fopen(edges, "w");
    fo = $fopen(out, "w");
    if (fe == 0 || fo == 0) $fatal(1, "cannot write %s or %s", edges, out);

    // reset, then the tables; the gated table words clear on RST_N's edge
    #1 RST_N = 1'b0;
    repeat (2) cycle();
    RST_N = 1'b1;
    fd = $fopen(tables, "r");
    if (fd == 0) $fatal(1, "cannot open %s", tables);
    while ($fscanf(fd, "%h %h\n", addr, data) == 2) begin
      TBL_ADDR = addr[9:0];  TBL_DATA = data[11:0];  TBL_WE = 1'b1;
      cycle();
    end
    TBL_WE = 1'b0;
    $fclose(fd);

    // samples: the model starts after rising edge 0
    count = model.vin.size();
    for (idx = 0; idx < count + 16; idx++) begin
      $fdisplay(fe, row("R"));
      CLK = 1'b1;
      #1 RUN = 1'b1;
      #(HALF - 2) $fdisplay(fo, "%0d %0d %0d %0d", idx, $signed(DOUT), OVR, DVALID);
      #1 $fdisplay(fe, row("F"));
      CLK = 1'b0;
      #HALF;
    end
    $fclose(fe);
    $fclose(fo);
    $finish;
  end
endmodule
