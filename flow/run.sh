#!/usr/bin/env bash
# Clezta sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}
library=${PDK_ROOT:?PDK_ROOT must name the kit folder}/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Keep every result outside the repository and outside the stock flow: in the folder named as
# the one argument (kept), else in the sign-off run's folder, else in a private folder removed at
# the end.
if [ $# -gt 1 ]; then
    echo "usage: $0 [WORK_FOLDER]" >&2
    exit 1
fi
if [ $# -eq 1 ]; then
    work=$1
    if [ -e "$work" ] && [ -n "$(ls -A "$work")" ]; then
        echo "error: the work folder $work is not empty" >&2
        exit 1
    fi
    mkdir -p "$work"
    work=$(cd "$work" && pwd)
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR/orfs"
    rm -rf "$work"
    mkdir -p "$work"
else
    work=$(mktemp -d /tmp/clezta_flow.XXXXXX)
fi
echo "working in $work"

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

# Two threads keep the flow a fair neighbour of the benches that run beside it.
orfs=(make --no-print-directory -C "$work" -f "$flow_home/Makefile" NUM_CORES=2
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$flow_home")
results="$work/results/sky130hd/clezta_seq/base"
reports="$work/reports/sky130hd/clezta_seq/base"
logs="$work/logs/sky130hd/clezta_seq/base"

# run the stock flow stage by stage
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${orfs[@]}" "$stage" > "$work/$stage.log" 2>&1; then
        tail -n 40 "$work/$stage.log"
        echo "error: the flow failed at $stage; logs in $work" >&2
        exit 1
    fi
done
echo "flow: routed in $(( $(date +%s) - start )) s"

# detailed-routing violations
# The report lists each violation left after the last iteration, and the log gives their count.
drc_report="$reports/5_route_drc.rpt"
route_log="$logs/5_2_route.log"
for file in "$drc_report" "$route_log" "$results/6_final.odb" "$results/6_final.spef"; do
    if [ ! -f "$file" ]; then
        echo "error: missing $file" >&2
        exit 1
    fi
done
listed=$(grep -c 'violation type:' "$drc_report" || true)
counted=$(grep -oE 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | grep -oE '[0-9]+$' || true)
if [ -z "$counted" ] || [ "$counted" != "$listed" ]; then
    echo "error: the route log counts '${counted}' violations and the report lists $listed" >&2
    exit 1
fi

# the co-simulation's boundary cells (spice/seq_cosim.spice) must be the routed netlist's port cells
if [ ! -f "$results/6_final.v" ]; then
    echo "error: missing $results/6_final.v" >&2
    exit 1
fi
if ! python3 "$root/flow/boundary.py" "$results/6_final.v" "$root/spice/seq_cosim.spice"; then
    echo "error: spice/seq_cosim.spice does not have the routed netlist's port cells" >&2
    exit 1
fi

# the logic bench on the routed netlist, the one that the timing below reads (row logic_gates)
if ! bash "$root/tests/logic/run.sh" --gates "$results/6_final.v" > "$work/gates.log" 2>&1; then
    tail -n 40 "$work/gates.log"
    echo "error: the logic bench did not run on the routed netlist; see $work/gates.log" >&2
    exit 1
fi
gates=$(grep -E '^failures = [0-9]+$' "$work/gates.log" || true)
if [ "$(printf '%s\n' "$gates" | grep -c .)" -ne 1 ]; then
    echo "error: the logic bench on the routed netlist printed no single failures line" >&2
    exit 1
fi
echo "logic bench on the routed netlist: ${gates#failures = } failures"

# timing at the slow and fast corners, one session each
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    echo "timing: $name corner (sky130_fd_sc_hd__${corner#*:})"
    if ! RESULTS_DIR="$results" CONSTRAINTS="$root/flow/constraint.sdc" CORNER="$name" \
            LIBRARY="$library/sky130_fd_sc_hd__${corner#*:}.lib" \
            openroad -no_init -exit -threads 1 "$root/flow/slack.tcl" > "$work/slack_$name.log" 2>&1; then
        tail -n 40 "$work/slack_$name.log"
        echo "error: the $name timing session failed; see $work/slack_$name.log" >&2
        exit 1
    fi
    if grep -E '^(\[ERROR|\[WARNING|Error|Warning)' "$work/slack_$name.log" | grep -v 'unconstrained endpoints'; then
        echo "error: the $name timing session reported problems; see $work/slack_$name.log" >&2
        exit 1
    fi
done
number='-?[0-9]+\.[0-9]+'
slow=$(grep -E "^timing slow setup $number hold $number$" "$work/slack_slow.log" || true)
fast=$(grep -E "^timing fast setup $number hold $number$" "$work/slack_fast.log" || true)
if [ "$(printf '%s\n' "$slow" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$fast" | grep -c .)" -ne 1 ]; then
    echo "error: the timing sessions gave no single slack line per corner" >&2
    exit 1
fi
read -r _ _ _ slow_setup _ slow_hold <<< "$slow"
read -r _ _ _ fast_setup _ fast_hold <<< "$fast"
echo "slow corner: setup $slow_setup ns, hold $slow_hold ns"
echo "fast corner: setup $fast_setup ns, hold $fast_hold ns"

# figures
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "slack_slow_ns = $(worst "$slow_setup" "$slow_hold")"
echo "slack_fast_ns = $(worst "$fast_setup" "$fast_hold")"
echo "violations = $counted"
echo "gates_failures = ${gates#failures = }"
echo "flow: done in $(( $(date +%s) - start )) s"

# remove a private work folder once its figures are out
if [ $# -eq 0 ] && [ -z "${SIGNOFF_DIR:-}" ]; then
    rm -rf "$work"
fi
