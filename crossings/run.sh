#!/usr/bin/env bash
# Clezta crossing runs
# CORNERS and BENCHES narrow a run; a bench named at a VDDP corner runs as its split deck.
set -uo pipefail
cd "$(dirname "$0")/.."
config=crossings/crossings.toml
out=build/crossings
mkdir -p "$out"
exec > >(tee "$out/run.log") 2>&1

short_corners="ss_cold ff_hot_low ss_passives_low ff_passives_high ss_hot"
split_corners="vddp_high vddp_low"
short_benches="rise pm local startup ota shaper hold comp enc lin psr function window recovery"
split_benches="lin window function recovery"
corners=${CORNERS:-$short_corners $split_corners}

# write the split decks: the whole-channel benches with VDDP set apart from VDDA
for bench in $split_benches; do
    sed -e 's/^\(XSUP .* supply\)$/\1 split={vddp_split}/' \
        -e 's#^\.include \.\./#.include ../../#' \
        -e 's#^\.include \([a-z]\)#.include ../../benches/\1#' \
        "benches/$bench.spice" > "$out/${bench}_split.spice"
    if ! grep -q 'split={vddp_split}' "$out/${bench}_split.spice"; then
        echo "benches/$bench.spice: no XSUP line to set VDDP apart"
        exit 1
    fi
done

# run each corner's benches, two at a time, in a folder of its own
failed=0
for corner in $corners; do
    case " $short_corners " in
        *" $corner "*) benches=${BENCHES:-$short_benches} ;;
        *) benches=""
           for bench in ${BENCHES:-$split_benches}; do
               case " $split_benches " in
                   *" $bench "*) benches="$benches ${bench}_split" ;;
                   *) echo "$bench has no split deck for $corner"; exit 1 ;;
               esac
           done ;;
    esac
    echo "== $corner:$benches"
    echo $benches > "$out/$corner.benches"
    /usr/bin/time -f "%e %U %S" -o "$out/$corner.time" \
        signoff sim "$config" $benches --corner "$corner" --samples 0 -j 2 --out "$out/$corner" \
        > "$out/$corner.log" 2>&1
    status=$?
    grep -E '^row |: ' "$out/$corner.log" | grep -v ' temp=' || true
    if [ $status -ne 0 ]; then
        echo "signoff sim at $corner exited with $status (see $out/$corner.log)"
        failed=1
    fi
done

# summary of every corner of this run
echo "== summary"
python3 crossings/summary.py "$out" $corners > "$out/summary.md" || failed=1
cat "$out/summary.md"
exit $failed
