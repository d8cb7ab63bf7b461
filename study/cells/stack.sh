#!/usr/bin/env bash
# ============================================================================
# stack.sh               VCAS triode stack sweep for both nfet models
# ============================================================================

set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
cases=$here/../../tests/cases
mkdir -p "$here/work/inc"

# The stack device of the bias netlist takes the swept size and model
for model in nfet_01v8_lvt nfet_01v8; do
    sed -E "s/^(XNT_1 +VS +VCAS +VSSA +VSSA +)sky130_fd_pr__[a-z0-9_]+ +W=[0-9.]+ +L=[0-9.]+/\1sky130_fd_pr__$model W={tw} L={tl}/" \
        "$cases/preamp_bias_schematic.spice" > "$here/work/inc/bias_$model.spice"
    grep -q 'W={tw}' "$here/work/inc/bias_$model.spice"
    "$here/run.sh" "stack_$model" "$here/vcas_stack.sp" \
        "$here/work/inc/bias_$model.spice" "$cases/preamp_stage_schematic.spice"
done
