#!/usr/bin/env bash
# cal_reset: the calibration logic's reset test (tb/zamreg_cal_reset_tb.sv) in Icarus. Prints
# "unknown_outputs = N" and nothing else on stdout. Exits non-zero with no figure when the test does not
# compile, the simulation fails, or its log has no single, whole, consistent summary (tools/logic_log.py).
# Runs in $SIGNOFF_DIR, else in a new temp folder.
# Lines echoed from the logs carry a "cal_reset:" prefix, so that signoff reads no figure from them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-}
if [ -z "$run" ]; then
    run=$(mktemp -d)
    echo "cal_reset: SIGNOFF_DIR unset, running in $run" >&2
fi
mkdir -p "$run"

# The RTL carries no timescale and takes the test's (1 ns / 1 ps): hence -Wno-timescale.
if ! iverilog -g2012 -Wall -Wno-timescale -s zamreg_cal_reset_tb -o "$run/cal_reset.vvp" \
        "$root/tb/zamreg_cal_reset_tb.sv" "$root/rtl/zamreg_cal.sv" \
        > "$run/cal_reset_compile.log" 2>&1; then
    sed 's/^/cal_reset: compiler: /' "$run/cal_reset_compile.log" >&2
    echo "cal_reset: compilation failed" >&2
    exit 1
fi
if [ -s "$run/cal_reset_compile.log" ]; then
    sed 's/^/cal_reset: compiler: /' "$run/cal_reset_compile.log" >&2
fi

status=0
vvp -n "$run/cal_reset.vvp" > "$run/cal_reset.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$run/cal_reset.log" | sed 's/^/cal_reset: log: /' >&2
    echo "cal_reset: the simulation exited with status $status" >&2
    exit 1
fi

# the unknown bits, for the reader of the log
grep '^UNKNOWN:' "$run/cal_reset.log" | head -n 20 >&2 || true
python3 "$root/tools/logic_log.py" unknown_outputs "$run/cal_reset.log"
