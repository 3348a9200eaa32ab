set period 166.67
set external [expr {0.2 * $period}]

# system clock
# The falling-edge registers (phi1_late, rst_late) need no clock of their own: they are timed as half-period paths.
create_clock -name clk -period $period [get_ports clk]

# drive-cycle clock
# cycle_clock is a register that rises once in twelve clk periods and is high for six.
create_generated_clock -name cycle_clock -source [get_ports clk] -divide_by 12 \
  [get_pins -of_objects [get_nets cycle_clock] -filter "direction == output"]

# ports
set inputs [list [get_ports rst_n] [get_ports en] [get_ports mode] [get_ports bs]]
set_input_delay $external -clock clk $inputs
set_output_delay $external -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
