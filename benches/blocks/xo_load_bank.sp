* xo_load bank: capacitance and loss of each crystal pin at 32.768 kHz at every code of TRIM

.param freq=32768
.csparam freq={freq}
.csparam vdd={vdd}

vdd VDD 0 {vdd}

* bias lines as xo_bias gives them
inb VDD nb 20n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ipb pb 0 10n
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* TRIM comes straight from DC sources at static CMOS levels, and the loop sets
* the code. No standard cell is used, so that a model bench can run the deck
* on its own corner's header and netlist.
vtrim7 trim7 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* one copy driven on XIN, one on XOUT, the other pin left open
xload_in xin_1 xout_1 VDD 0 nb pb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 xo_load
xload_out xin_2 xout_2 VDD 0 nb pb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 xo_load
iin 0 xin_1 dc 0 ac 1
iout 0 xout_2 dc 0 ac 1

* 1 Gohm sets the pins' operating point, and its 1 nS is taken off the real part
rin1 xin_1 0 1g
rout1 xout_1 0 1g
rin2 xin_2 0 1g
rout2 xout_2 0 1g

.control
save v(xin_1) v(xout_2)
setplot const
let codes = 256
let omega = 2*pi*freq
let xin_pf = vector(codes)
let xout_pf = vector(codes)
let valid = 1
set dot = "."

* bank.txt: code, XIN and XOUT in pF to 1 aF, then their real parts in uS.
* echo prints six digits, so each capacitance is written as whole and millionths.
let code = 0
while code < codes
  destroy all
  let bit = 0
  while bit < 8
    let level = vdd*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vtrim$&bit dc = level
    let bit = bit + 1
  end

  * A failed run leaves the sentinels, and then no figure is printed.
  let cin = -1
  let cout = -1
  let gin = 0
  let gout = 0
  ac lin 1 $&freq $&freq
  let cin = 1e12*imag(1/v(xin_1))/omega
  let cout = 1e12*imag(1/v(xout_2))/omega
  let gin = 1e6*(real(1/v(xin_1)) - 1e-9)
  let gout = 1e6*(real(1/v(xout_2)) - 1e-9)
  if cin <= 0
    let valid = 0
  end
  if cout <= 0
    let valid = 0
  end
  let xin_pf[code] = cin
  let xout_pf[code] = cout

  let whole_in = floor(cin)
  let part_in = floor(1e6*(cin - whole_in) + 0.5)
  if part_in >= 1e6
    let whole_in = whole_in + 1
    let part_in = part_in - 1e6
  end
  set pad_in = ""
  if part_in < 1e5
    set pad_in = "0"
  end
  if part_in < 1e4
    set pad_in = "00"
  end
  if part_in < 1e3
    set pad_in = "000"
  end
  if part_in < 100
    set pad_in = "0000"
  end
  if part_in < 10
    set pad_in = "00000"
  end
  let whole_out = floor(cout)
  let part_out = floor(1e6*(cout - whole_out) + 0.5)
  if part_out >= 1e6
    let whole_out = whole_out + 1
    let part_out = part_out - 1e6
  end
  set pad_out = ""
  if part_out < 1e5
    set pad_out = "0"
  end
  if part_out < 1e4
    set pad_out = "00"
  end
  if part_out < 1e3
    set pad_out = "000"
  end
  if part_out < 100
    set pad_out = "0000"
  end
  if part_out < 10
    set pad_out = "00000"
  end
  if code = 0
    echo "$&code $&whole_in$dot$pad_in$&part_in $&whole_out$dot$pad_out$&part_out $&gin $&gout" > bank.txt
  else
    echo "$&code $&whole_in$dot$pad_in$&part_in $&whole_out$dot$pad_out$&part_out $&gin $&gout" >> bank.txt
  end
  let code = code + 1
end

* steps between adjacent codes, in fF, and at the carries into bits 1 to 7
setplot const
let step_least_ff = 1e9
let step_most_ff = -1e9
let carry_step_least_ff = 1e9
let code = 0
let carry = 1
while code < codes - 1
  let step_in = 1000*(xin_pf[code + 1] - xin_pf[code])
  let step_out = 1000*(xout_pf[code + 1] - xout_pf[code])
  let step = step_in
  let most = step_out
  if step_out < step_in
    let step = step_out
    let most = step_in
  end
  if step < step_least_ff
    let step_least_ff = step
  end
  if most > step_most_ff
    let step_most_ff = most
  end
  if code = carry
    if step < carry_step_least_ff
      let carry_step_least_ff = step
    end
    let carry = 2*carry + 1
  end
  let code = code + 1
end

if valid = 1
  let xin_pf_code0 = xin_pf[0]
  let xin_pf_code155 = xin_pf[155]
  let xin_pf_code255 = xin_pf[255]
  print carry_step_least_ff step_least_ff step_most_ff
  print xin_pf_code0 xin_pf_code155 xin_pf_code255
end
.endc
.end
