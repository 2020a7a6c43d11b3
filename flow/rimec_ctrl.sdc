# Times in ps, loads in fF (the asap7 libraries' units)

set logic_period 3333.3
set ref_period   833.3

# CLOCKS
# clk_logic is the reference divided by four; clk_ref is the second tap on
# phase 0, whose phase to clk_logic follows the line's delay.
create_clock -name clk_logic -period $logic_period [get_ports clk_logic]
create_clock -name clk_ref   -period $ref_period   [get_ports clk_ref]

# Every crossing is a two-flop synchronizer, or the count that is frozen
# before its done flag crosses, so the two clocks are never timed together.
set_clock_groups -asynchronous -group {clk_logic} -group {clk_ref}

set_clock_uncertainty 20 [all_clocks]
set_clock_transition 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# REGISTER BUS
set bus_inputs [get_ports {addr[*] wdata[*] wr rd}]
set_input_delay  [expr 0.3 * $logic_period] -clock clk_logic $bus_inputs
set_output_delay [expr 0.3 * $logic_period] -clock clk_logic [get_ports {rdata[*]}]

# PHASE SAMPLES
# The sampler's re-timing flops launch smp on the rising edge of phase 0, and
# the window counter reads smp[7] on the next one.
set_input_delay [expr 0.2 * $ref_period] -clock clk_ref [get_ports {smp[*]}]

# WINDOW GATE
# cal leaves its flop on the falling edge of clk_ref and must settle at the
# pump's calibration gate before the next rising edge opens a window. That
# gate is one inverter behind the port, so 100 ps covers it and its wire at
# the slow corner.
set_output_delay 100 -clock clk_ref [get_ports cal]

# ASYNCHRONOUS PORTS
# Resets, the lost-reference flag and the comparators enter through reset
# synchronizers, catchers or two-flop synchronizers, and the analog controls
# are static levels while the loop settles, so no clock times them.
set async_inputs [get_ports {rst_n ref_lost upl dnl vctrl_lo vctrl_hi}]
set static_outputs [get_ports {band[*] trim[*] cp_en preset pfd_arm locked cal_fail trim_timeout trim_clamp}]
set_false_path -from $async_inputs
set_false_path -to $static_outputs

# DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]
