#!/usr/bin/env bash
# Flow bench of xo_ctrl: the stock OpenROAD flow, then timing at each corner alone with a 5% derate
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
root=$PWD
work=$out/flow

# the flow's own folders all lie under work, which starts empty
rm -rf "$work"
mkdir -p "$work"
(cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/xo_ctrl/config.mk" \
    WORK_HOME="$work" finish) > "$out/flow_make.log" 2>&1 \
    || { tail -30 "$out/flow_make.log" >&2; echo "flow.sh: the flow failed" >&2; exit 1; }

# each corner in a session of its own, with the flow's own Liberty
results=$work/results/sky130hd/xo_ctrl/base
for corner in slow fast; do
    liberty=$(make -s -f flow/xo_ctrl/config.mk --eval 'print-%: ; @echo $($*)' "print-${corner^^}_LIB_FILES")
    test -f "$liberty" || { echo "flow.sh: no Liberty for $corner" >&2; exit 1; }
    FLOW_RESULTS=$results LIBERTY=$liberty SDC=$root/flow/xo_ctrl/constraint.sdc \
        openroad -exit -no_init -threads 1 benches/flow_timing.tcl > "$out/timing_$corner.log" 2>&1 \
        || { tail -20 "$out/timing_$corner.log" >&2; echo "flow.sh: timing at $corner failed" >&2; exit 1; }
done

build/venv/bin/python benches/flow.py "$work/logs/sky130hd/xo_ctrl/base/5_2_route.log" \
    "$work/reports/sky130hd/xo_ctrl/base/5_route_drc.rpt" "$out/timing_slow.log" "$out/timing_fast.log"
