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

# compile
echo "compiling ${sources[*]##*/} with tests/logic/seq_tb.sv"
if ! iverilog -g2012 "${defines[@]}" -o "$work/seq_tb.vvp" "${sources[@]}" \
        "$root/tests/logic/seq_tb.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log"
    echo "error: iverilog failed" >&2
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
