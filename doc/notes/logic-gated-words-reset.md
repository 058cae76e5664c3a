# logic: table words unknown after reset in Icarus

- Symptom: once the table words were clocked through their own clock gates
  (sg13g2_lgcp_1, the kit's Verilog model), tests/test_rtl.py read DOUT as X
  on every sample. Every word that the test had not written, and both weights,
  stayed X after reset (python3 -m pytest tests/test_rtl.py, the RTL of
  commit 53dd096 with the testbench of commit 130d908).
- Cause: the Icarus bench of the adc bench started with RST_N already low. A
  word flop with an asynchronous reset only acts on a falling RST_N or a
  rising gated clock, and the gates stay shut while no word is written, so
  no flop ever saw an event. The pipeline registers were reset only because
  the ungated CLK kept running in reset.
- Fix: the benches start with RST_N high and then assert it
  (bench/kudrel_correct_tb.sv, bench/kudrel_logic_tb.sv), as a real reset
  does. The logic bench counts unknown output bits from that assertion on
  (logic_reset).
