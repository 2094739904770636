#!/bin/bash
# CPU minutes of one run of each bench at tt on the 1 mA range, all benches at once
set -euo pipefail
out=build/timing
rm -rf "$out"
mkdir -p "$out"
benches="linearity compliance unit_match function settling power powerup trim"

for bench in $benches; do
    samples="--samples 0"
    # linearity keeps its four mismatch samples, since the kit's plain models converge slowly there
    [ "$bench" = linearity ] && samples=""
    /usr/bin/time -f "%U %S" -o "$out/$bench.time" \
        signoff sim -j 1 --out "$out/$bench" $samples --at range_ma=1 signoff/glassbias.toml "$bench" --corner tt \
        > "$out/$bench.log" 2>&1 &
done
wait

printf "| Bench | CPU minutes a run |\n|---|---|\n"
for bench in $benches; do
    runs=$(find "$out/$bench/spec/$bench" -mindepth 1 -maxdepth 1 -type d | wc -l)
    read -r user system < <(tail -1 "$out/$bench.time")
    printf "| %s | %.1f |\n" "$bench" "$(echo "($user + $system) / 60 / $runs" | bc -l)"
done
