* TRIM and DRIVE from the always-on register, through hd inverters on the bench's supply
.param trim=155 drive=0
.func trim_bit(k) {floor(trim/2**k) - 2*floor(trim/2**(k+1))}

vdrive_in drive_in 0 {vdd*(1 - drive)}
xdrive drive_in 0 0 VDD_BENCH VDD_BENCH DRIVE sky130_fd_sc_hd__inv_1
vtrim_in7 trim_in7 0 {vdd*(1 - trim_bit(7))}
xtrim7 trim_in7 0 0 VDD_BENCH VDD_BENCH TRIM[7] sky130_fd_sc_hd__inv_1
vtrim_in6 trim_in6 0 {vdd*(1 - trim_bit(6))}
xtrim6 trim_in6 0 0 VDD_BENCH VDD_BENCH TRIM[6] sky130_fd_sc_hd__inv_1
vtrim_in5 trim_in5 0 {vdd*(1 - trim_bit(5))}
xtrim5 trim_in5 0 0 VDD_BENCH VDD_BENCH TRIM[5] sky130_fd_sc_hd__inv_1
vtrim_in4 trim_in4 0 {vdd*(1 - trim_bit(4))}
xtrim4 trim_in4 0 0 VDD_BENCH VDD_BENCH TRIM[4] sky130_fd_sc_hd__inv_1
vtrim_in3 trim_in3 0 {vdd*(1 - trim_bit(3))}
xtrim3 trim_in3 0 0 VDD_BENCH VDD_BENCH TRIM[3] sky130_fd_sc_hd__inv_1
vtrim_in2 trim_in2 0 {vdd*(1 - trim_bit(2))}
xtrim2 trim_in2 0 0 VDD_BENCH VDD_BENCH TRIM[2] sky130_fd_sc_hd__inv_1
vtrim_in1 trim_in1 0 {vdd*(1 - trim_bit(1))}
xtrim1 trim_in1 0 0 VDD_BENCH VDD_BENCH TRIM[1] sky130_fd_sc_hd__inv_1
vtrim_in0 trim_in0 0 {vdd*(1 - trim_bit(0))}
xtrim0 trim_in0 0 0 VDD_BENCH VDD_BENCH TRIM[0] sky130_fd_sc_hd__inv_1
