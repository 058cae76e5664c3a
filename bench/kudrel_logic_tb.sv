// -----------------------------------------------------------------------------
// kudrel_logic_tb.sv: self-checking bench of kudrel_correct
// -----------------------------------------------------------------------------
// +stimulus=FILE holds one command a line, played in order after reset:
//   W ADDR DATA           write a word through the TBL port (hex)
//   Q ADDR DATA           read ADDR through TBL_Q and compare it with DATA (hex)
//   R BITS CHECK DOUT OVR CLK rising with the 13 decision bits D1P D1N .. D5P
//                         D5N F1 F2 F3, then, when CHECK is 1, compare DOUT, OVR
//                         and DVALID = 1 with the expected words
//   F BITS                CLK falling with the decision bits
// +speed=N drives SPEED. The counts are printed as "logic_tb NAME VALUE".
`timescale 1ns/1ps
module kudrel_logic_tb;
  logic CLK = 1'b0, RST_N = 1'b1, SPEED = 1'b0, TBL_WE = 1'b0;
  logic [9:0]  TBL_ADDR = '0;
  logic [11:0] TBL_DATA = '0;
  logic [1:0]  D1 = '0, D2 = '0, D3 = '0, D4 = '0, D5 = '0;
  logic [2:0]  F = '0;
  logic [11:0] TBL_Q;
  logic [9:0]  DOUT;
  logic        OVR, DVALID;

  kudrel_correct dut (.*);

  localparam real HALF = 12.5;

  integer commands = 0, writes = 0, reads = 0, checked = 0;
  integer mismatches = 0, unknown_bits = 0, table_errors = 0;
  logic watch = 1'b0;

  // Unknown outputs
  // Counted at every CLK edge from the assertion of RST_N on, as the outputs
  // stand just before the edge.
  function automatic integer unknown(input logic [23:0] outputs);
    unknown = 0;
    for (int i = 0; i < 24; i++)
      if ($isunknown(outputs[i])) unknown = unknown + 1;
  endfunction

  task automatic clock_edge(input logic level);
    #1;
    if (watch) unknown_bits = unknown_bits + unknown({TBL_Q, DOUT, OVR, DVALID});
    CLK = level;
    #(HALF - 1);
  endtask

  task automatic set_decisions(input logic [12:0] bits);
    {D1, D2, D3, D4, D5, F} = {bits[12:3], bits[0], bits[1], bits[2]};
  endtask

  string stimulus, line, kind;
  integer fd, speed, addr, data, check, dout, ovr;
  logic [12:0] bits;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus");
    if (!$value$plusargs("speed=%d", speed)) $fatal(1, "no +speed");
    SPEED = speed[0];
    fd = $fopen(stimulus, "r");
    if (fd == 0) $fatal(1, "cannot open %s", stimulus);

    // Reset asserted, held for three cycles and released, inputs driven
    #2 RST_N = 1'b0;
    watch = 1'b1;
    repeat (3) begin clock_edge(1); clock_edge(0); end
    RST_N = 1'b1;
    clock_edge(1); clock_edge(0);

    // Commands
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s", kind) != 1) $fatal(1, "unreadable line: %s", line);
      TBL_WE = 1'b0;
      commands = commands + 1;
      if (kind == "W" || kind == "Q") begin
        if ($sscanf(line, "%s %h %h", kind, addr, data) != 3) $fatal(1, "unreadable line: %s", line);
        if (CLK) $fatal(1, "%s with CLK high: %s", kind, line);
        TBL_ADDR = addr[9:0];
        TBL_DATA = data[11:0];
        TBL_WE   = kind == "W";
        clock_edge(1);
        if (kind == "Q") begin
          reads = reads + 1;
          if (TBL_Q !== data[11:0]) table_errors = table_errors + 1;
        end else writes = writes + 1;
        clock_edge(0);
      end else if (kind == "R") begin
        if ($sscanf(line, "%s %b %d %d %d", kind, bits, check, dout, ovr) != 5)
          $fatal(1, "unreadable line: %s", line);
        if (CLK) $fatal(1, "R with CLK high: %s", line);
        set_decisions(bits);
        clock_edge(1);
        if (check) begin
          checked = checked + 1;
          if (DOUT !== dout[9:0] || OVR !== ovr[0] || DVALID !== 1'b1) mismatches = mismatches + 1;
        end
      end else if (kind == "F") begin
        if ($sscanf(line, "%s %b", kind, bits) != 2) $fatal(1, "unreadable line: %s", line);
        if (!CLK) $fatal(1, "F with CLK low: %s", line);
        set_decisions(bits);
        clock_edge(0);
      end else
        $fatal(1, "unknown command: %s", line);
    end
    $fclose(fd);
    TBL_WE = 1'b0;
    if (CLK) clock_edge(0);
    clock_edge(1); clock_edge(0);

    $display("logic_tb commands %0d", commands);
    $display("logic_tb writes %0d", writes);
    $display("logic_tb reads %0d", reads);
    $display("logic_tb checked %0d", checked);
    $display("logic_tb mismatches %0d", mismatches);
    $display("logic_tb unknown_bits %0d", unknown_bits);
    $display("logic_tb table_errors %0d", table_errors);
    $finish;
  end
endmodule
