#!/usr/bin/env bash
# The calibration logic's own benches in Icarus, by name:
#   cal_bench  the self-checking bench (tb/zamreg_cal_tb.sv) around the model of the amplifier and
#              comparator (tb/amp_cmp_model.sv); prints "failures = N"
#   cal_reset  the reset test (tb/zamreg_cal_reset_tb.sv); prints "unknown_outputs = N"
# Prints the figure and nothing else on stdout. Exits non-zero with no figure when the bench does not
# compile, the simulation fails, or its log has no single, whole, consistent summary (tools/logic_log.py).
# Runs in $SIGNOFF_DIR, else in a new temp folder. Lines echoed from the logs carry the bench's name as a
# prefix, so that signoff reads no figure from them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:-}
case "$name" in
    cal_bench) top=zamreg_cal_tb; sources=(tb/amp_cmp_model.sv tb/zamreg_cal_tb.sv); figure=failures; item='FAIL:' ;;
    cal_reset) top=zamreg_cal_reset_tb; sources=(tb/zamreg_cal_reset_tb.sv); figure=unknown_outputs; item='UNKNOWN:' ;;
    *) echo "usage: $0 cal_bench|cal_reset" >&2; exit 2 ;;
esac
run=${SIGNOFF_DIR:-}
if [ -z "$run" ]; then
    run=$(mktemp -d)
    echo "$name: SIGNOFF_DIR unset, running in $run" >&2
fi
mkdir -p "$run"

# The RTL carries no timescale and takes the bench's (1 ns / 1 ps): hence -Wno-timescale.
if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$run/$name.vvp" \
        "${sources[@]/#/$root/}" "$root/rtl/zamreg_cal.sv" \
        > "$run/${name}_compile.log" 2>&1; then
    sed "s/^/$name: compiler: /" "$run/${name}_compile.log" >&2
    echo "$name: compilation failed" >&2
    exit 1
fi
if [ -s "$run/${name}_compile.log" ]; then
    sed "s/^/$name: compiler: /" "$run/${name}_compile.log" >&2
fi

status=0
vvp -n "$run/$name.vvp" > "$run/$name.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$run/$name.log" | sed "s/^/$name: log: /" >&2
    echo "$name: the simulation exited with status $status" >&2
    exit 1
fi

# the items the figure counts, for the reader of the log
grep "^$item" "$run/$name.log" | head -n 20 >&2 || true
python3 "$root/tools/logic_log.py" "$figure" "$run/$name.log"
