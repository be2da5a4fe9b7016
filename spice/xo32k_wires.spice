* estimated wire loads of the nets between the blocks of xo32k, for the benches
* that run the leaves without the drawn top. The Makefile puts these lines into
* a copy of the top, build/spice/xo32k_wired.spice.
* The crystal pins run the height of the macro to reach the load arrays, the
* squarer and the regulator, so they carry the most wire.
cw_xin XIN VSS 60f
cw_xout XOUT VSS 60f
* nb (the IREF net) and pb also run round the top-left corner and down the
* left channel to xo_load's bank drivers and clamps
cw_iref IREF VSS 55f
cw_pb pb VSS 45f
cw_tail_ref tail_ref VSS 10f
cw_cm cm VSS 10f
cw_en_b en_b VSS 20f
cw_en EN VSS 5f
cw_clk CLK VSS 10f
cw_drive DRIVE VSS 5f
