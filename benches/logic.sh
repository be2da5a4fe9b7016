#!/usr/bin/env bash
# Logic bench of xo_ctrl: the RTL around the oscillator model, then the reset test on a synthesised netlist
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
here=benches/logic

# one figure line, printed once, or the bench fails
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s\n' "$lines" | grep -c .)" != 1 ]; then
        echo "logic.sh: no single '$name' line in $log" >&2
        tail -20 "$log" >&2
        exit 1
    fi
    printf '%s\n' "$lines"
}

# RTL bench
iverilog -g2012 -Wall -Wno-timescale -o "$out/xo_ctrl_tb.vvp" $here/xo_model.sv $here/xo_ctrl_tb.sv rtl/xo_ctrl.sv
vvp -n "$out/xo_ctrl_tb.vvp" > "$out/xo_ctrl_tb.log" 2>&1 \
    || { tail -20 "$out/xo_ctrl_tb.log" >&2; echo "logic.sh: the RTL bench did not run" >&2; exit 1; }
grep '^FAIL' "$out/xo_ctrl_tb.log" || true
figure failures "$out/xo_ctrl_tb.log"

# synthesis, and one line of the reset test for each flip-flop
LIBERTY=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$out/xo_ctrl_netlist.v TMPDIR=/tmp \
    yosys -q -l "$out/synth.log" -c $here/synth.tcl
grep -oE '^ *sky130_fd_sc_hd__[a-z0-9_]+ flop_[0-9]+ ' "$out/xo_ctrl_netlist.v" | awk '{print $2}' > "$out/flops.txt"
test -s "$out/flops.txt" || { echo "logic.sh: no flip-flop in the netlist" >&2; exit 1; }
sed 's/.*/        unknown += $isunknown(dut.&.Q);/' "$out/flops.txt" > "$out/flops.svh"
echo "reset test on $out/xo_ctrl_netlist.v: $(wc -l < "$out/flops.txt") flip-flops"

# reset test
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I "$out" -o "$out/xo_ctrl_reset_tb.vvp" \
    $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v "$out/xo_ctrl_netlist.v" \
    $here/xo_model.sv $here/xo_ctrl_reset_tb.sv
vvp -n "$out/xo_ctrl_reset_tb.vvp" > "$out/xo_ctrl_reset_tb.log" 2>&1 \
    || { tail -20 "$out/xo_ctrl_reset_tb.log" >&2; echo "logic.sh: the reset test did not run" >&2; exit 1; }
figure unknown_outputs "$out/xo_ctrl_reset_tb.log"
