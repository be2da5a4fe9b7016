* xo_load_capacitance: capacitance of each crystal pin to VSS at 32.768 kHz

* one copy driven on XIN, one on XOUT, the other pin left open
xload_in xin_1 xout_1 0 xo_load
xload_out xin_2 xout_2 0 xo_load
iin 0 xin_1 dc 0 ac 1
iout 0 xout_2 dc 0 ac 1

* The MIM gives the pins no DC path, so 1 Gohm sets the operating point.
* It adds only a real part to the admittance.
rin1 xin_1 0 1g
rout1 xout_1 0 1g
rin2 xin_2 0 1g
rout2 xout_2 0 1g

.control
ac lin 1 32768 32768
let omega = 2*pi*32768
let xin_pf = 1e12*imag(1/v(xin_1))/omega
let xout_pf = 1e12*imag(1/v(xout_2))/omega
let balance_pct = 100*(xin_pf - xout_pf)/((xin_pf + xout_pf)/2)
print xin_pf xout_pf balance_pct
.endc
.end
