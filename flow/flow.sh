#!/bin/sh
# The logic through OpenROAD-flow-scripts' ihp-sg13g2 platform, then sign-off timing one corner at a time.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# FIGURES
# Each must be printed exactly once, as a number, in the reports; anything else fails.
figures() {
    status=0
    for name in drc_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns derate_pct \
                synth_flip_flops synth_cells cts_instances; do
        lines=$(cat "$1"/report_*.log | grep -E "^$name = " || true)
        count=$(printf '%s' "$lines" | grep -c . || true)
        value=${lines#* = }
        if [ "$count" -ne 1 ] || ! printf '%s' "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?$'; then
            echo "flow: $name printed $count times, or not as a number" >&2
            status=1
        else
            echo "$name = $value"
        fi
    done
    return $status
}

if [ "${1:-}" = figures ]; then
    figures "$2"
    exit
fi

# TOOLS
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts' flow folder}"
for tool in make openroad yosys klayout; do
    command -v $tool >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# PLATFORM
# One variable of the platform, as OpenROAD-flow-scripts sets it for this design.
platform() {
    value=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
                print-"$1" | sed -n "s/^$1: *//p")
    value=$(echo $value)
    [ -n "$value" ] || { echo "flow: the platform sets no $1" >&2; exit 1; }
    echo "$value"
}

rm -rf "$work"
mkdir -p "$work/synth"

# SYNTHESIS
# Yosys maps the logic module by module with ABC's default script to the typical Liberty, as the logic's
# budgets are counted. The flow takes this netlist in place of its own synthesis (config.mk).
top=$(sed -n 's/^export DESIGN_NAME *= *//p' "$root/flow/config.mk")
liberty=$(platform LIB_FILES)
[ "$(echo "$liberty" | wc -w)" -eq 1 ] || { echo "flow: one Liberty expected, the platform gives $liberty" >&2; exit 1; }
latches=$(platform LATCH_MAP_FILE)
dont_use=$(platform DONT_USE_CELLS)
tiehi=$(platform TIEHI_CELL_AND_PORT)
tielo=$(platform TIELO_CELL_AND_PORT)
if ! FLOW_ROOT=$root FLOW_TOP=$top FLOW_NETLIST="$work/synth/$top.v" FLOW_LIBERTY=$liberty FLOW_LATCH_MAP=$latches \
        FLOW_DONT_USE=$dont_use FLOW_TIEHI=$tiehi FLOW_TIELO=$tielo \
        nice -n 19 yosys -q -l "$work/synth/synth.log" -c "$root/flow/synth.tcl" > "$work/synth/synth.out" 2>&1; then
    cat "$work/synth/synth.out" >&2
    grep -E "ERROR" "$work/synth/synth.log" | head -n 20 >&2
    echo "flow: synthesis stopped, see $work/synth/synth.log" >&2
    exit 1
fi

# FLOW
# Up to the final report, which writes 6_final.odb and the extracted 6_final.spef; the GDS is not needed.
# The flow runs at the lowest priority, so that it takes the cores the simulations leave idle.
# signoff sets OMP_NUM_THREADS=1 and GNU nproc honours it, so the thread count comes from nproc --all.
cores=${NUM_CORES:-$(nproc --all)}
results=$work/results/ihp-sg13g2/solidstrobe/base
logs=$work/logs/ihp-sg13g2/solidstrobe/base
if ! nice -n 19 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
        NUM_CORES="$cores" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: OpenROAD-flow-scripts stopped, see $work/flow.log" >&2
    exit 1
fi

# SIZE
FLOW_RESULTS=$results FLOW_TOP=$top PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/counts.tcl" > "$work/report_counts.log" 2>&1 || {
        tail -n 20 "$work/report_counts.log" >&2
        echo "flow: the size counts stopped" >&2
        exit 1
    }

# SIGN-OFF TIMING AND ROUTING CHECKS
for corner in slow fast; do
    FLOW_RESULTS=$results FLOW_LOGS=$logs FLOW_CORNER=$corner PROJECT_ROOT=$root \
        PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 || {
            tail -n 20 "$work/report_$corner.log" >&2
            echo "flow: sign-off timing at the $corner corner stopped" >&2
            exit 1
        }
done

figures "$work"
