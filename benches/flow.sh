#!/usr/bin/env bash
# flow: zamreg_cal through the stock OpenROAD flow; routing violations and worst slack over slow and fast
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
log=$work/flow.log

# The flow's own output stays in its log, so that only the figures reach stdout
start=$(date +%s)
if ! bash flow/run.sh "$work" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow failed after $(( $(date +%s) - start )) s; log in $log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

python3 tools/flow_report.py "$work/orfs"
