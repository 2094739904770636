#!/bin/bash
# CPU minutes of one run of each bench on the 1 mA range at one corner (tt unless given)
# JOBS benches run at once, all of them unless set.
set -euo pipefail
status=0
corner=${1:-tt}
out=build/timing/$corner
rm -rf "$out"
mkdir -p "$out"
benches="linearity compliance unit_match copy_match function settling power powerup trim balance model"

for bench in $benches; do
    samples="--samples 0"
    # linearity keeps its four mismatch samples, since the kit's plain models converge slowly there
    [ "$bench" = linearity ] && samples=""
    echo "/usr/bin/time -f '%U %S' -o $out/$bench.time signoff sim -j 1 --out $out/$bench $samples --at range_ma=1 signoff/glassbias.toml $bench --corner $corner > $out/$bench.log 2>&1"
done | xargs -d '\n' -P "${JOBS:-0}" -I COMMAND bash -c COMMAND || status=$?

printf "| Bench | CPU minutes a run at %s |\n|---|---|\n" "$corner"
for bench in $benches; do
    runs=$(find "$out/$bench/spec/$bench" -mindepth 1 -maxdepth 1 -type d | wc -l)
    read -r user system < <(tail -1 "$out/$bench.time")
    if [ "$runs" -eq 0 ] || grep -q "non-zero status" "$out/$bench.time"; then
        printf "| %s | failed, see %s |\n" "$bench" "$out/$bench.log"
    else
        printf "| %s | %.1f |\n" "$bench" "$(echo "($user + $system) / 60 / $runs" | bc -l)"
    fi
done
exit "$status"
