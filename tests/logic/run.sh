#!/usr/bin/env bash
# Clezta sequencer bench runner
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/clezta_logic.XXXXXX)
trap 'rm -rf "$work"' EXIT

# design under test: the RTL; with --gates NETLIST the flow's routed netlist (6_final.v, which
# flow/run.sh passes here after routing), on the kit's zero-delay cell models
sources=("$root/rtl/seq.sv")
defines=()
if [ "${1:-}" = "--gates" ] && [ $# -eq 2 ]; then
    netlist=$2
    cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    sources=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
    defines=(-DFUNCTIONAL)
    for file in "${sources[@]}"; do
        if [ ! -f "$file" ]; then
            echo "error: missing $file" >&2
            exit 1
        fi
    done
    if ! grep -q 'sky130_fd_sc_hd__' "$netlist"; then
        echo "error: $netlist holds no sky130_fd_sc_hd cell" >&2
        exit 1
    fi
    echo "gate netlist: $netlist"
elif [ $# -ne 0 ]; then
    echo "usage: $0 [--gates NETLIST]" >&2
    exit 1
fi

# phase lengths from rtl/seq.sv
# The gate netlist keeps no localparams, so both runs read the four counts here, each from its one
# line: localparam logic [W-1:0] NAME_COUNT = W'dN;   // T ns: reason, with T = (N + 1) * 10.
rtl=$root/rtl/seq.sv
if [ ! -f "$rtl" ]; then
    echo "error: missing $rtl" >&2
    exit 1
fi
lengths=""
for name in DEFER RESET SETTLE BLANK; do
    declared=$(grep -E "\b${name}_COUNT\b[[:space:]]*=" "$rtl" || true)
    if [ "$(printf '%s\n' "$declared" | grep -c .)" -ne 1 ]; then
        echo "error: $rtl declares ${name}_COUNT on $(printf '%s\n' "$declared" | grep -c .) lines, not one" >&2
        exit 1
    fi
    pattern="^    localparam logic \[([0-9]+):0\] ${name}_COUNT +=  *([0-9]+)'d([0-9]+); +// ([0-9]+) ns: [^ ].*$"
    if ! [[ $declared =~ $pattern ]]; then
        echo "error: unexpected form of ${name}_COUNT in $rtl: $declared" >&2
        exit 1
    fi
    top=${BASH_REMATCH[1]}
    size=${BASH_REMATCH[2]}
    count=$((10#${BASH_REMATCH[3]}))
    comment_ns=$((10#${BASH_REMATCH[4]}))
    if [ "$size" -ne $((top + 1)) ] || [ "$count" -ge $((1 << size)) ]; then
        echo "error: ${name}_COUNT = $count does not fit its $((top + 1))-bit declaration" >&2
        exit 1
    fi
    if [ "$comment_ns" -ne $(((count + 1) * 10)) ]; then
        echo "error: ${name}_COUNT = $count is $(((count + 1) * 10)) ns, its comment says $comment_ns ns" >&2
        exit 1
    fi
    defines+=("-DSEQ_${name}_COUNT=$count")
    lengths="$lengths ${name,,} $((count + 1))"
done
echo "phase lengths from rtl/seq.sv (clocks):$lengths"

# compile
# Icarus reads an undefined macro as empty with only a warning, so any such warning on the bench
# fails here (the kit's cell models leave UNIT_DELAY undefined on purpose: zero delay).
echo "compiling ${sources[*]##*/} with tests/logic/seq_tb.sv"
if ! iverilog -g2012 "${defines[@]}" -o "$work/seq_tb.vvp" "${sources[@]}" \
        "$root/tests/logic/seq_tb.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log"
    echo "error: iverilog failed" >&2
    exit 1
fi
if grep -qE 'seq_tb\.sv:[0-9]+: warning: macro [A-Za-z0-9_]+ undefined' "$work/compile.log"; then
    cat "$work/compile.log"
    echo "error: an undefined macro in the bench" >&2
    exit 1
fi

# run from the temporary folder
echo "running the bench"
(cd "$work" && vvp -n seq_tb.vvp) > "$work/run.log" 2>&1
status=$?

# show progress, hold back the figure until the run is known good
grep -v '^failures = ' "$work/run.log"
if [ "$status" -ne 0 ]; then
    echo "error: vvp exited with $status" >&2
    exit 1
fi
figure=$(grep -E '^failures = [0-9]+$' "$work/run.log")
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
    echo "error: the bench printed no single failures line" >&2
    exit 1
fi
echo "$figure"
