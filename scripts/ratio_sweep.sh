#!/bin/bash
# Divider count and duty at every ratio from 2 to 63: scripts/ratio_sweep.sh CORNER [RATIO ...]
set -u

corner=${1:?usage: scripts/ratio_sweep.sh CORNER [RATIO ...]}
shift
if [ $# -gt 0 ]; then
    ratios="$*"
else
    ratios=$(seq 2 63)
fi

cd "$(dirname "$0")/.."
export OMP_NUM_THREADS=1
logs=build/sweep/$corner
mkdir -p "$logs"

# RUNS
# two at a time, each in its own output folder
run() {
    timeout 1800 signoff sim signoff/budiv.toml divider -j 1 --corner "$corner" --samples 0 \
        --out "build/signoff/sweep_${corner}_$1" --at "ratio=$1" > "$logs/ratio_$1.log" 2>&1
}
running=0
for ratio in $ratios; do
    run "$ratio" &
    running=$((running + 1))
    if [ "$running" -ge 2 ]; then
        wait -n
        running=$((running - 1))
    fi
done
wait

# TABLE
# A run that printed no figure fails, whatever the reason.
figure() {
    grep -o "$1=[-+0-9.eE]*" "$2" | head -n 1 | cut -d= -f2
}
failures=0
printf "%-6s %-12s %-10s %s\n" ratio ratio_error duty_pct result
for ratio in $ratios; do
    log=$logs/ratio_$ratio.log
    error=$(figure ratio_error "$log")
    duty=$(figure duty_pct "$log")
    if [ -z "$error" ] || [ -z "$duty" ]; then
        result=fail
        error=${error:-none}
        duty=${duty:-none}
    elif awk -v e="$error" -v d="$duty" 'BEGIN { exit !(e <= 0.01 && e >= -0.01 && d >= 47 && d <= 53) }'; then
        result=pass
    else
        result=fail
    fi
    [ "$result" = fail ] && failures=$((failures + 1))
    printf "%-6s %-12s %-10s %s\n" "$ratio" "$error" "$duty" "$result"
done
echo "failures = $failures"
[ "$failures" -eq 0 ]
