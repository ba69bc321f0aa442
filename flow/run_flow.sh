#!/usr/bin/env bash
# Sequencer place and route

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/espalto_seq
work=$(mkdir -p "$work" && cd "$work" && pwd)
log=$work/flow.log
results=$work/results/sky130hd/espalto_seq/base
logs=$work/logs/sky130hd/espalto_seq/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"

# start from an empty work folder
rm -rf "$work"/{logs,objects,reports,results}
: > "$log"
echo "flow: work folder $work"

# run the stock flow stage by stage
# abc hangs with a long TMPDIR.
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! TMPDIR=/tmp make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
            NUM_CORES=2 "$stage" >> "$log" 2>&1; then
        tail -n 30 "$log"
        echo "flow: $stage failed, log in $log" >&2
        exit 1
    fi
done

# time the routed design at both corners
sta_log=$work/sta.log
cat > "$work/sta.tcl" <<EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
foreach corner {slow fast} {
    puts "flow: \$corner corner, setup slack [format %.3f [worst_slack -corner \$corner -max]] ns, hold slack [format %.3f [worst_slack -corner \$corner -min]] ns"
}
report_checks -path_delay min -corner fast -format full_clock_expanded
report_checks -path_delay max -corner slow -format full_clock_expanded

# A slack beyond the 5000 ns period means that no path was timed.
if {[worst_slack -max] > 5000 || [worst_slack -min] > 5000} {
    error "no timed path"
}
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
EOF
echo "flow: timing the routed design with its parasitics"
if ! openroad -exit -no_init "$work/sta.tcl" > "$sta_log" 2>&1; then
    tail -n 30 "$sta_log"
    echo "flow: timing failed, log in $sta_log" >&2
    exit 1
fi
grep '^flow: ' "$sta_log"

# read the figures
setup=$(sed -n 's/^setup_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$sta_log")
hold=$(sed -n 's/^hold_slack_ns = \(-\{0,1\}[0-9.]*\)$/\1/p' "$sta_log")
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json")

if [[ -z $setup || -z $hold || -z $violations ]]; then
    echo "flow: a figure could not be read (setup '$setup', hold '$hold', violations '$violations')" >&2
    exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
