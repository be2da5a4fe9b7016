current_design xo_ctrl

# 32.768 kHz from the squarer's hd buffer
set period 30517.578
create_clock -name clk -period $period [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports CLK]

# EN clears the synchroniser at once and its release is re-timed there, so
# nothing from the pin is timed against CLK
set_false_path -from [get_ports EN]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports EN]

# READY is sampled by the microcontroller on CLK
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports READY]
set_output_delay -min 0 -clock clk [get_ports READY]
set_load 0.02 [get_ports READY]
