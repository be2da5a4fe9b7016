* xo32k: 32.768 kHz balanced Pierce crystal oscillator macro
.subckt xo32k VDD VSS XIN XOUT IREF EN CLK

* leaf cells
xcore VDD VSS XIN XOUT tail_ref IREF cm xo_core
xload XIN XOUT VSS xo_load
xbias VDD VSS IREF EN en_b pb tail_ref xo_bias
xreg VDD VSS XIN XOUT cm tail_ref IREF pb en_b xo_reg
xsquarer VDD VSS XIN XOUT IREF pb en_b CLK xo_squarer

* estimated wire loads of the nets between blocks. A drawn leaf carries only
* its own wiring, so these stay until the top itself is drawn.
* The crystal pins run the height of the macro to reach the load arrays, the
* squarer and the regulator, so they carry the most wire.
cw_xin XIN VSS 60f
cw_xout XOUT VSS 60f
cw_iref IREF VSS 30f
cw_pb pb VSS 20f
cw_tail_ref tail_ref VSS 10f
cw_cm cm VSS 10f
cw_en_b en_b VSS 20f
cw_en EN VSS 5f
cw_clk CLK VSS 10f
.ends xo32k
