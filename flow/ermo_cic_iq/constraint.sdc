# ============================================================================
# constraint.sdc  ermo_cic_iq at 25 MHz with a 5% derate
# ============================================================================
current_design ermo_cic_iq

set clk_period 40.0
set io_delay   8.0

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
