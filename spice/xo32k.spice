* xo32k: 32.768 kHz balanced Pierce crystal oscillator macro
.subckt xo32k VDD VSS XIN XOUT IREF EN CLK DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* leaf cells
xcore VDD VSS XIN XOUT tail_ref IREF cm xo_core
xload XIN XOUT VDD VSS IREF pb TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo_load
xbias VDD VSS IREF EN en_b pb tail_ref xo_bias
xreg VDD VSS XIN XOUT cm tail_ref IREF pb en_b DRIVE xo_reg
xsquarer VDD VSS XIN XOUT IREF pb en_b CLK xo_squarer
.ends xo32k
