#!/usr/bin/env bash
# Clezta crossing runs: each block's shortest bench once at every crossing corner
set -euo pipefail
cd "$(dirname "$0")/.."
config=crossings/crossings.toml
mkdir -p build/crossings

# split decks: the lin and window benches with VDDP set apart from VDDA
for bench in lin window; do
    sed -e 's/^\(XSUP .* supply\)$/\1 split={vddp_split}/' \
        -e 's#^\.include \.\./#.include ../../#' \
        -e 's#^\.include \([a-z]\)#.include ../../benches/\1#' \
        "benches/$bench.spice" > "build/crossings/${bench}_split.spice"
    grep -q 'split={vddp_split}' "build/crossings/${bench}_split.spice"
done

# one corner at a time, the benches of a corner side by side
run() {
    local corner=$1; shift
    for bench in "$@"; do
        echo "== $bench at $corner"
        signoff sim "$config" "$bench" --corner "$corner" 2>&1 | grep -E "^$bench |^row " || echo "$bench at $corner: no figures"
    done
}
mkdir -p build/crossings
for corner in ss_cold ff_hot_low ss_passives_low ff_passives_high ss_hot; do
    run "$corner" rise pm local startup ota shaper comp enc lin psr
done
for corner in vddp_high vddp_low; do
    run "$corner" lin_split window_split
done
