* xo_load capacitance: each crystal pin to VSS at 32.768 kHz, TRIM at code 155

.param freq=32768
.csparam freq={freq}

vdd VDD 0 {vdd}

* bias lines as xo_bias gives them
inb VDD nb 20n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ipb pb 0 10n
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* code 155 from the macro benches' register, on a bench supply
vbench VDD_BENCH 0 {vdd}
.include ../register.sp

* one copy driven on XIN, one on XOUT, the other pin left open
xload_in xin_1 xout_1 VDD 0 nb pb TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo_load
xload_out xin_2 xout_2 VDD 0 nb pb TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo_load
iin 0 xin_1 dc 0 ac 1
iout 0 xout_2 dc 0 ac 1

* The MIM gives the pins no DC path, so 1 Gohm sets the operating point.
* It adds only a real part to the admittance.
rin1 xin_1 0 1g
rout1 xout_1 0 1g
rin2 xin_2 0 1g
rout2 xout_2 0 1g

.control
save v(xin_1) v(xout_2)
let xin_pf = -1
let xout_pf = -1
ac lin 1 $&freq $&freq
let omega = 2*pi*freq
let xin_pf = 1e12*imag(1/v(xin_1))/omega
let xout_pf = 1e12*imag(1/v(xout_2))/omega
if xin_pf > 0
  if xout_pf > 0
    let balance_pct = 100*(xin_pf - xout_pf)/((xin_pf + xout_pf)/2)
    print xin_pf xout_pf balance_pct
  end
end
.endc
.end
