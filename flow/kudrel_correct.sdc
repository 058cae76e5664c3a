# ==============================================================================
# kudrel_correct.sdc: correction logic constraints at 40 MHz
# ==============================================================================

current_design kudrel_correct

# --- Clock ---------------------------------------------------------------------
set clk_period 25.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# --- Derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --- Ports ---------------------------------------------------------------------
set odd_decisions  [get_ports {D1[*] D3[*] D5[*]}]
set even_decisions [get_ports {D2[*] D4[*] F[*]}]
set host_inputs    [get_ports {RST_N SPEED TBL_ADDR[*] TBL_DATA[*] TBL_WE}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Odd stages' comparators latch on CLK falling and the others on CLK rising, and
# each decision is at the logic's edge within 1.5 ns of its latch edge (0.6 ns
# decision delay, the rest wire), never before 0.1 ns. Host ports come from and
# go to registers on CLK beside the logic, which take 20 % of the period.
set_input_delay  -clock CLK -clock_fall -max 1.5 $odd_decisions
set_input_delay  -clock CLK -clock_fall -min 0.1 $odd_decisions
set_input_delay  -clock CLK -max 1.5 $even_decisions
set_input_delay  -clock CLK -min 0.1 $even_decisions
set_input_delay  -clock CLK -max [expr 0.2 * $clk_period] $host_inputs
set_input_delay  -clock CLK -min 0.0 $host_inputs
set_output_delay -clock CLK -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
