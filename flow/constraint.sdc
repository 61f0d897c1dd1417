# =============================================================================
# constraint.sdc  Timing constraints of pirvel_ctrl
# =============================================================================

# ORFS takes the synthesis clock period from a variable of exactly this name.
set clk_period 10.0

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
set timer_inputs [get_ports {en rst_n}]
set macro_inputs [get_ports {thermo[*] done pg seen}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $timer_inputs $macro_inputs]
set_input_delay 3.0 -clock clk $timer_inputs
# Macro outputs pass two flip-flops (done, pg) or are static two clocks before the sampling edge (thermo, seen), so half a period stands for their wire delay.
set_input_delay 5.0 -clock clk $macro_inputs

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
set timer_outputs [get_ports {code[*] overflow valid ready}]
set macro_outputs [get_ports {pd arm_start arm_stop}]

set_output_delay 3.0 -clock clk $timer_outputs
set_output_delay 2.0 -clock clk $macro_outputs
set_load 0.02 [all_outputs]
