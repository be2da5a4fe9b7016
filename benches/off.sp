* off: xo32k disabled, supply current of its own pin and the clock's level
.include fixture.sp
.include register.sp

.param disable=1
xq XIN XOUT crystal

.control
save v(XIN) v(XOUT) v(CLK) i(vmacro)
op

* The pins hold no DC level while disabled and settle on leakage, so the
* current is taken over the second half of a millisecond after the operating point.
tran 1u 1m 0 1u
meas tran idd_off avg i(vmacro) from=0.5m to=1m
meas tran clk_max max v(CLK) from=0 to=1m
meas tran pin_high_v max v(XIN) from=0.5m to=1m
let idd_off_na = 1e9*idd_off
let clk_high_v = clk_max
print idd_off_na clk_high_v pin_high_v
.endc
.end
