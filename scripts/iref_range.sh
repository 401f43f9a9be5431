#!/usr/bin/env bash
# The reference current's range: the osc, loop and wake benches (or those that BENCHES names) at
# each corner with IREF set off its 50 uA (signoff sim --at iref=...), one ngspice thread a run,
# JOBS runs at a time.
# Outside CI; prints each run's rows and the table in build/iref/summary.txt.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/iref
mkdir -p "$out"
jobs=${JOBS:-4}
irefs=${IREFS:-"40u 45u 55u 60u"}
benches=${BENCHES:-"osc loop wake"}
corners=${CORNERS:-"tt ss_cold ff_hot"}
list="$out/jobs.txt"
: > "$list"
for iref in $irefs; do
    for corner in $corners; do
        for bench in $benches; do
            echo "$bench $corner $iref" >> "$list"
        done
    done
done
one() {
    bench=$1; corner=$2; iref=$3; name="$bench-$corner-$iref"
    if signoff sim signoff/grebe_tank.toml "$bench" --corner "$corner" --samples 0 -j 1 \
            --at "iref=$iref" --out "build/iref/$name" > "build/iref/$name.log" 2>&1; then
        echo "iref_range: $name ran"
    else
        echo "iref_range: $name FAILED (build/iref/$name.log)"
    fi
}
export -f one
xargs -P "$jobs" -L 1 bash -c 'one "$@"' _ < "$list"
status=0
: > "$out/summary.txt"
while read -r bench corner iref; do
    log="$out/$bench-$corner-$iref.log"
    rows=$(grep -E "^row " "$log") || { echo "iref_range: $bench at $corner, $iref printed no rows" >&2; status=1; continue; }
    echo "$rows" | sed "s/^/$iref $corner $bench: /" >> "$out/summary.txt"
done < "$list"
cat "$out/summary.txt"
exit $status
