#!/usr/bin/env bash
# ============================================================================
# tabulate.sh            Figures of the cell runs as tables
# ============================================================================

set -euo pipefail

# usage: tabulate.sh NAME; corners from work/NAME/CORNER, samples from
# work/mc_NAME/tt.SEED
here=$(cd "$(dirname "$0")" && pwd)
name=$1

figures() {
    grep -hE '^[a-z0-9_]+ = [-+0-9.eE]+$' "$1" | awk '!seen[$1]++ { print $1, $3 }'
}

echo "# $name, nominal devices"
for corner in tt ss ff sscold; do
    log=$here/work/$name/$corner/run.log
    [[ -f $log ]] || continue
    figures "$log" | awk -v c="$corner" '{ printf "%-8s %-14s %10.4f\n", c, $1, $2 }'
done

samples=$( (ls -d "$here"/work/mc_$name/tt.* 2>/dev/null || true) | wc -l)
if (( samples > 0 )); then
    echo "# $name, $samples mismatch samples at tt"
    printf "%-14s %4s %10s %10s %10s %10s\n" figure n min max mean sigma
    for folder in "$here"/work/mc_$name/tt.*; do
        figures "$folder/run.log"
    done | awk '
        { n[$1]++; s[$1] += $2; q[$1] += $2 * $2
          if (!($1 in lo) || $2 < lo[$1]) lo[$1] = $2
          if (!($1 in hi) || $2 > hi[$1]) hi[$1] = $2 }
        END {
            for (f in n) {
                m = s[f] / n[f]
                v = q[f] / n[f] - m * m
                sd = (n[f] > 1 && v > 0) ? sqrt(v * n[f] / (n[f] - 1)) : 0
                printf "%-14s %4d %10.4f %10.4f %10.4f %10.4f\n", f, n[f], lo[f], hi[f], m, sd
            }
        }' | sort
fi
