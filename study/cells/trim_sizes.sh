#!/usr/bin/env bash
# ============================================================================
# trim_sizes.sh          Trim segment, base and partner size sweep
# ============================================================================

set -euo pipefail

# usage: trim_sizes.sh NAME LB LS WPB WPS WSW [WB WS]; runs the trim bench on
# a copy of stage 5 with those sizes, at $CORNERS (tt unless set). The base
# and the segments are 10 um wide unless WB and WS are given.
here=$(cd "$(dirname "$0")" && pwd)
cases=$here/../../tests/cases
name=$1 base=$2 segment=$3 base_partner=$4 segment_partner=$5 switch=$6
base_width=${7:-10} segment_width=${8:-10}
mkdir -p "$here/work/inc"
copy=$here/work/inc/stage5_$name.spice

# Each size goes to the fingers of one instance prefix, so that an edit of
# the schematic that renames them fails here instead of sweeping nothing
sed -E \
    -e "s/^(XNE_[0-9]+ .* )W=[0-9.]+ +L=[0-9.]+/\1W=$base_width L=$base/" \
    -e "s/^(XNS[0-3]_[0-9]+ .* )W=[0-9.]+ +L=[0-9.]+/\1W=$segment_width L=$segment/" \
    -e "s/^(XPE_[0-9]+ .* W=)[0-9.]+/\1$base_partner/" \
    -e "s/^(XPS[0-3]_[0-9]+ .* W=)[0-9.]+/\1$segment_partner/" \
    -e "s/^(XPW[0-3]_[0-9]+ .* W=)[0-9.]+/\1$switch/" \
    "$cases/preamp_stage5_schematic.spice" > "$copy"
for pattern in "^XNE_1 .* L=$base " "^XNS3_8 .* L=$segment " "^XPE_1 .* W=$base_partner " \
               "^XPS3_8 .* W=$segment_partner " "^XPW3_1 .* W=$switch "; do
    grep -qE "$pattern" "$copy"
done

CORNERS=${CORNERS:-tt} "$here/run.sh" "trim_$name" "$here/../../benches/preamp_trim.sp" \
    "$cases/preamp_bias_schematic.spice" "$cases/preamp_stage_schematic.spice" "$copy"
