#!/usr/bin/env bash
# ============================================================================
# trim_short.sh          Trim sweep with segments at N4A's length
# ============================================================================

set -euo pipefail

# usage: trim_short.sh NAME WB WS WPB WPS WSW; base and segments of width WB
# and WS at L = 1.5 um, partners and switch as in trim_sizes.sh, at $CORNERS
here=$(cd "$(dirname "$0")" && pwd)
cases=$here/../../tests/cases
name=$1 base=$2 segment=$3 base_partner=$4 segment_partner=$5 switch=$6
mkdir -p "$here/work/inc"
copy=$here/work/inc/stage5_$name.spice

sed -E \
    -e "s/^(XNE_[0-9]+ .* )W=[0-9.]+ +L=[0-9.]+/\1W=$base L=1.5/" \
    -e "s/^(XNS[0-3]_[0-9]+ .* )W=[0-9.]+ +L=[0-9.]+/\1W=$segment L=1.5/" \
    -e "s/^(XPE_[0-9]+ .* W=)[0-9.]+/\1$base_partner/" \
    -e "s/^(XPS[0-3]_[0-9]+ .* W=)[0-9.]+/\1$segment_partner/" \
    -e "s/^(XPW[0-3]_[0-9]+ .* W=)[0-9.]+/\1$switch/" \
    "$cases/preamp_stage5_schematic.spice" > "$copy"
grep -qE "^XNS3_8 .* W=$segment L=1.5" "$copy"

CORNERS=${CORNERS:-tt} "$here/run.sh" "trim_$name" "$here/../../benches/preamp_trim.sp" \
    "$cases/preamp_bias_schematic.spice" "$cases/preamp_stage_schematic.spice" "$copy"
