// Icarus bench of kudrel_correct on decisions from a transistor run.
// +tables=FILE   table image, one "ADDR DATA" pair of hex words a line, written
//                through the TBL port after reset (empty file: ideal tables)
// +edges=FILE    one line per CLK edge of the transistor run: R or F, then the
//                13 decision bits D1P D1N .. D5P D5N F1 F2 F3 as 0/1, as they
//                stood at that edge
// +speed=N       the SPEED pin (table bank)
// +out=FILE      one line per rising edge of the run: index, DOUT, OVR, DVALID
`timescale 1ns/1ps
module kudrel_correct_tb;
  logic CLK = 1'b0, RST_N = 1'b1, SPEED = 1'b1, TBL_WE = 1'b0;
  logic [9:0] TBL_ADDR = '0;
  logic [11:0] TBL_DATA = '0;
  logic [1:0] D1 = '0, D2 = '0, D3 = '0, D4 = '0, D5 = '0;
  logic [2:0] F = '0;
  logic [11:0] TBL_Q;
  logic [9:0] DOUT;
  logic OVR, DVALID;

  kudrel_correct dut (.*);

  localparam real HALF = 12.5;
  string tables, edges, out;
  integer fd, fo, n, speed, addr, data, idx;
  string kind;
  logic [12:0] bits;

  task automatic half_cycle(input logic level);
    #1 CLK = level;
    #(HALF - 1);
  endtask

  initial begin
    if (!$value$plusargs("tables=%s", tables)) $fatal(1, "no +tables");
    if (!$value$plusargs("edges=%s", edges)) $fatal(1, "no +edges");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
    if (!$value$plusargs("speed=%d", speed)) $fatal(1, "no +speed");
    SPEED = speed[0];

    // The table words are clocked through gates that stay shut in reset, so
    // only an edge on RST_N clears them.
    #1 RST_N = 1'b0;
    repeat (2) begin half_cycle(1); half_cycle(0); end
    RST_N = 1'b1;
    fd = $fopen(tables, "r");
    if (fd == 0) $fatal(1, "cannot open %s", tables);
    while ($fscanf(fd, "%h %h\n", addr, data) == 2) begin
      TBL_ADDR = addr[9:0]; TBL_DATA = data[11:0]; TBL_WE = 1'b1;
      half_cycle(1); half_cycle(0);
    end
    TBL_WE = 1'b0;
    $fclose(fd);
    fd = $fopen(edges, "r");
    if (fd == 0) $fatal(1, "cannot open %s", edges);
    fo = $fopen(out, "w");
    idx = -1;
    while ($fscanf(fd, "%s %b\n", kind, bits) == 2) begin
      {D1, D2, D3, D4, D5, F} = {bits[12:3], bits[0], bits[1], bits[2]};
      if (kind == "R") begin
        half_cycle(1);
        idx = idx + 1;
        $fdisplay(fo, "%0d %0d %0d %0d", idx, $signed(DOUT), OVR, DVALID);
      end else half_cycle(0);
    end
    $fclose(fd);
    $fclose(fo);
    $finish;
  end
endmodule
