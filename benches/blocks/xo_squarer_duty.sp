* xo_squarer duty: CLK from a 0.3 V peak differential sine on XIN and XOUT

* The pins' common mode at the macro's operating point, as the Makefile's
* squarer-tb uses it (1.1, 0.85 and 1.35 V at 1.8, 1.62 and 1.98 V), is a
* straight line in the supply.
.param common={25*vdd/18 - 1.4}
.param peak=0.15 freq=32768

* the squarer's supply, and one of its own for the bench's cells and bias
vdd VDD 0 {vdd}
vbench VDD_BENCH 0 {vdd}

* bias lines as xo_bias gives them
inb VDD_BENCH nb 20n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ipb pb 0 10n
xpb pb pb VDD_BENCH VDD_BENCH sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* enabled: en_b low from an hd inverter
xen VDD_BENCH 0 0 VDD_BENCH VDD_BENCH en_b sky130_fd_sc_hd__inv_1

* pins in anti-phase through the source impedance into their own load
vin source_in 0 sin({common} {peak} {freq} 0 0 0)
vout source_out 0 sin({common} {peak} {freq} 0 0 180)
rin source_in XIN 100k
rout source_out XOUT 100k
cin XIN 0 12p
cout XOUT 0 12p

xdut VDD 0 XIN XOUT nb pb en_b CLK xo_squarer

* clock load: one flip-flop clock pin and 20 fF
xff CLK 0 0 0 VDD_BENCH VDD_BENCH ff_q sky130_fd_sc_hd__dfxtp_1
cclk CLK 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(CLK)

* 8 cycles at T/1000, of which the last 4 count. At T/200 the squarer's few-fF
* nodes can be stepped over, which leaves pulses on CLK that a finer step removes.
tran 30.52n 244.1u 0 30.52n
wrdata duty.txt v(CLK)
.endc
.end
