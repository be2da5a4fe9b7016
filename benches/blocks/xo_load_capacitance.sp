* xo_load capacitance: each crystal pin to VSS at 32.768 kHz, TRIM at code 155

.param freq=32768
.csparam freq={freq}

vdd VDD 0 {vdd}

* bias lines as xo_bias gives them
inb VDD nb 20n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ipb pb 0 10n
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* code 155 (1001 1011) from hd inverters, each input the complement of its bit
vset7 set7 0 0
vset6 set6 0 {vdd}
vset5 set5 0 {vdd}
vset4 set4 0 0
vset3 set3 0 0
vset2 set2 0 {vdd}
vset1 set1 0 0
vset0 set0 0 0
xinv7 set7 0 0 VDD VDD trim7 sky130_fd_sc_hd__inv_1
xinv6 set6 0 0 VDD VDD trim6 sky130_fd_sc_hd__inv_1
xinv5 set5 0 0 VDD VDD trim5 sky130_fd_sc_hd__inv_1
xinv4 set4 0 0 VDD VDD trim4 sky130_fd_sc_hd__inv_1
xinv3 set3 0 0 VDD VDD trim3 sky130_fd_sc_hd__inv_1
xinv2 set2 0 0 VDD VDD trim2 sky130_fd_sc_hd__inv_1
xinv1 set1 0 0 VDD VDD trim1 sky130_fd_sc_hd__inv_1
xinv0 set0 0 0 VDD VDD trim0 sky130_fd_sc_hd__inv_1

* one copy driven on XIN, one on XOUT, the other pin left open
xload_in xin_1 xout_1 VDD 0 nb pb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 xo_load
xload_out xin_2 xout_2 VDD 0 nb pb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 xo_load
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
