#!/usr/bin/env bash
# Each block's shortest bench at the crossings, one run at a time
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
benches=${BENCHES:-"loop osc vbgbuf det clkpath wake"}
corners=${CORNERS:-"ss_cold ff_lowv ss_bcs ff_wcs"}
status=0
for corner in $corners; do
    for bench in $benches; do
        echo "crossings: $bench at $corner"
        if ! signoff sim crossings/crossings.toml "$bench" --corner "$corner" --samples 0 \
                --out "$out/$bench-$corner" > "$out/$bench-$corner.log" 2>&1; then
            status=1
        fi
        grep -E "^$bench |^row " "$out/$bench-$corner.log" || { echo "crossings: $bench at $corner printed no figures"; status=1; }
    done
done
exit $status
