# ==========================================================================
# constraint.sdc  calibration engine clock and port budgets
# ==========================================================================
current_design lodrift_cal

# clock
set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers, loads and derates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# D[3:0] leaves the SR latches at most 15 ns after the falling edge and is
# read at the next rising edge.
set_input_delay {*}$outside -clock_fall -max 15 [get_ports {d[*]}]
set_input_delay {*}$outside -clock_fall -min 0  [get_ports {d[*]}]

# The outputs change after a rising edge and must settle within 100 ns, long
# before int1 ends its sampling phase.
set outputs [get_ports {trim[*] rst_int cal_short cal_done}]
set_output_delay {*}$outside -max [expr {$clk_period - 100}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n is asynchronous and reaches only the two release registers, whose
# first stage may go metastable. The synchronised reset is timed as usual.
set_false_path -from [get_ports rst_n]
