# Synthesis of xo_ctrl to sky130_fd_sc_hd for the reset test
yosys read_slang rtl/xo_ctrl.sv
yosys synth -flatten -top xo_ctrl
yosys dfflibmap -liberty $::env(LIBERTY)

# storage is all mapped here, so the flip-flops are the only kit cells so far
yosys select -assert-none t:\$_*DFF* t:\$_*DLATCH* t:\$_SR_*
yosys rename -enumerate -pattern flop_% t:sky130_fd_sc_hd__*

# the low-power cells need supplies of their own
yosys abc -liberty $::env(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge
yosys stat -liberty $::env(LIBERTY)
yosys write_verilog -noattr -noexpr $::env(NETLIST)
