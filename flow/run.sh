#!/usr/bin/env bash
# zamreg_cal from RTL to GDS through the stock OpenROAD flow, then timed one corner at a time
# Usage: flow/run.sh [WORK]   (default build/flow; everything the flow writes goes under WORK/orfs)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
orfs=$work/orfs
: "${FLOW_HOME:?FLOW_HOME must point at the flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
stdcell_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for lib in slow_1p08V_125C fast_1p32V_m40C typ_1p20V_25C; do
    test -f "$stdcell_lib/sg13g2_stdcell_$lib.lib" || { echo "missing Liberty $lib" >&2; exit 1; }
done

# A fresh run every time
rm -rf "$orfs"
mkdir -p "$orfs/tcl"

# Tracks on the cells' grid (0.48 um across, 0.42 um up), which the platform's miss
cat > "$orfs/tcl/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

# Global-route layer adjustment 0.3 in place of the platform's 0.05
cat > "$orfs/tcl/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Antennas and unrouted nets on the final layout
cat > "$orfs/tcl/route_check.tcl" <<'TCL'
read_db $::env(CHECK_RESULTS)/6_final.odb
check_antennas
puts "design_is_routed [design_is_routed -verbose]"
TCL

# One corner a session: the routed design, the committed SDC and the flow's own extraction
cat > "$orfs/tcl/corner_sta.tcl" <<'TCL'
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "corner $::env(STA_CORNER)"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL

# The stock flow
cd "$orfs"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" \
    ZAMREG_FLOW_TCL="$orfs/tcl" \
    NUM_CORES="${NUM_CORES:-3}" \
    finish

results=$orfs/results/ihp-sg13g2/zamreg_cal/base
reports=$orfs/reports/ihp-sg13g2/zamreg_cal/base
CHECK_RESULTS=$results openroad -no_splash -no_init -threads 1 -exit "$orfs/tcl/route_check.tcl" \
    > "$reports/6_route_check.rpt" 2>&1 \
    || { cat "$reports/6_route_check.rpt" >&2; echo "route check failed" >&2; exit 1; }

# Timing at each corner alone
for corner in slow fast; do
    case $corner in
        slow) lib=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
        openroad -no_splash -no_init -threads 1 -exit "$orfs/tcl/corner_sta.tcl" \
        > "$reports/6_sta_$corner.rpt" 2>&1 \
        || { cat "$reports/6_sta_$corner.rpt" >&2; echo "timing at $corner failed" >&2; exit 1; }
done
echo "flow finished in $orfs"
