#!/usr/bin/env bash
# cal_bench: the calibration logic's self-checking bench (tb/zamreg_cal_tb.sv) in Icarus, around the model
# of the amplifier and comparator (tb/amp_cmp_model.sv). Prints "failures = N" and nothing else on stdout.
# Exits non-zero with no figure when the bench does not compile, the simulation fails, or its log has no
# single, whole, consistent summary (tools/logic_log.py). Runs in $SIGNOFF_DIR, else in a new temp folder.
# Lines echoed from the logs carry a "cal_bench:" prefix, so that signoff reads no figure from them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-}
if [ -z "$run" ]; then
    run=$(mktemp -d)
    echo "cal_bench: SIGNOFF_DIR unset, running in $run" >&2
fi
mkdir -p "$run"

# The RTL carries no timescale and takes the bench's (1 ns / 1 ps): hence -Wno-timescale.
if ! iverilog -g2012 -Wall -Wno-timescale -s zamreg_cal_tb -o "$run/cal_bench.vvp" \
        "$root/tb/amp_cmp_model.sv" "$root/tb/zamreg_cal_tb.sv" "$root/rtl/zamreg_cal.sv" \
        > "$run/cal_bench_compile.log" 2>&1; then
    sed 's/^/cal_bench: compiler: /' "$run/cal_bench_compile.log" >&2
    echo "cal_bench: compilation failed" >&2
    exit 1
fi
if [ -s "$run/cal_bench_compile.log" ]; then
    sed 's/^/cal_bench: compiler: /' "$run/cal_bench_compile.log" >&2
fi

status=0
vvp -n "$run/cal_bench.vvp" > "$run/cal_bench.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$run/cal_bench.log" | sed 's/^/cal_bench: log: /' >&2
    echo "cal_bench: the simulation exited with status $status" >&2
    exit 1
fi

# the failed checks, for the reader of the log
grep '^FAIL:' "$run/cal_bench.log" | head -n 20 >&2 || true
python3 "$root/tools/logic_log.py" failures "$run/cal_bench.log"
