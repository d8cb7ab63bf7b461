#!/usr/bin/env bash
# ============================================================================
# mc.sh                  Mismatch samples at tt on four workers
# ============================================================================

set -euo pipefail

# usage: mc.sh NAME DECK [INCLUDE...]; seeds 1 to SAMPLES, one run each
here=$(cd "$(dirname "$0")" && pwd)
samples=${SAMPLES:-40}

seq 1 "$samples" | xargs -P 4 -I {} env CORNERS=tt SEED={} "$here/run.sh" "$@"
