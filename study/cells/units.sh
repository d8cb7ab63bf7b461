#!/usr/bin/env bash
# ============================================================================
# units.sh               DAC unit current spread within each sample
# ============================================================================

set -euo pipefail

# usage: units.sh NAME; samples from work/mc_NAME/tt.SEED. The spread is
# taken about each sample's own mean, because the diode's mismatch moves
# every unit of a sample alike and does not change a step.
here=$(cd "$(dirname "$0")" && pwd)
name=$1

echo "# $name, unit current within a sample, tt"
printf "%-6s %6s %10s %10s %10s\n" size n mean_ua sigma_ua sigma_pct
for folder in "$here"/work/mc_$name/tt.*; do
    seed=${folder##*.}
    grep -hE '^size[0-9]+_unit[0-9]+ = ' "$folder/run.log" | sed "s/^/$seed /"
done | awk '
    { split($2, part, "_"); size = part[1]; key = size " " $1
      count[key]++; total[key] += $4; value[key, count[key]] = $4; sizes[size] = 1 }
    END {
        for (key in count) {
            split(key, part, " "); size = part[1]; mean = total[key] / count[key]
            for (i = 1; i <= count[key]; i++) {
                d = value[key, i] - mean; square[size] += d * d
            }
            n[size] += count[key]; freedom[size] += count[key] - 1; sum[size] += total[key]
        }
        for (size in sizes) {
            sigma = sqrt(square[size] / freedom[size]); mean = sum[size] / n[size]
            printf "%-6s %6d %10.4f %10.5f %10.3f\n", size, n[size], mean, sigma, 100 * sigma / mean
        }
    }' | sort -V
