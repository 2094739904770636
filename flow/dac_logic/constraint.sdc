# dac_logic at 100 MS/s
current_design dac_logic

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups, where every port that is not named goes to the tester
set driver_outputs [get_ports {therm[*] lsb[*] cal_out}]
set tester_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "cmp"} { lappend tester_inputs $port }
}
set tester_outputs {}
foreach port [all_outputs] {
  if {![regexp {^(therm|lsb|cal_out)} [get_name $port]]} { lappend tester_outputs $port }
}

# Pin drive and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $driver_outputs
set_load 0.020 $tester_outputs

# A tester launches the code and controls from the CLK edge at the pin, so they
# settle within 2 ns of it and never change before it.
set_input_delay -clock clk -max 2.0 $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

# The driver latches of switch_drivers take their lines at the next CLK edge,
# clocked from the CLK pin through two inverters of their own. The lines must
# settle 2 ns ahead of the edge at the pin and hold until 0.5 ns after it, which
# leaves room for that clock delay and the latches' own setup and hold.
set_output_delay -clock clk -max 2.0 $driver_outputs
set_output_delay -clock clk -min -0.5 $driver_outputs

# TRIM feeds trim_dac and a tester, TRIM_DONE a tester
set_output_delay -clock clk -max 2.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs

# CMP comes from the comparator with no relation to CLK, so it is bounded to
# one period into its synchroniser and has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports cmp] $clk_period
set_false_path -hold -from [get_ports cmp]
