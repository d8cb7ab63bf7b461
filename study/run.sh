#!/usr/bin/env bash
# ============================================================================
# run.sh                 Stage study jobs on parallel ngspice workers
# ============================================================================

set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the installed SKY130 PDK}"

study=$(cd "$(dirname "$0")" && pwd)
points=${POINTS:-$study/points.txt}
corners=${CORNERS:-$study/corners.txt}
samples=${SAMPLES:-40}
workers=${WORKERS:-6}
work=$study/work
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# Never more than six ngspice processes at once.
if (( workers > 6 )); then
    workers=6
fi

# ----------------------------------------------------------------------------
# Job list: every point at every corner, nominal and with samples
# ----------------------------------------------------------------------------

jobs=()
while read -r name mc _; do
    while read -r corner _; do
        jobs+=("$name $corner 0")
        if [[ $mc == 1 ]]; then
            for (( seed = 1; seed <= samples; seed++ )); do
                jobs+=("$name $corner $seed")
            done
        fi
    done < <(grep -v '^#' "$corners")
done < <(grep -v '^#' "$points")

mkdir -p "$work/out"

# ----------------------------------------------------------------------------
# One job: write the deck, run ngspice, keep the figures
# ----------------------------------------------------------------------------

run_job() {
    local folder=$1 name=$2 corner=$3 seed=$4
    local out=$work/out/$name.$corner.$seed.txt
    local process vdd temp drift
    read -r _ process vdd temp drift < <(awk -v c="$corner" '$1 == c' "$corners")
    local row
    row=$(awk -v p="$name" '$1 == p' "$points")
    local mm=1
    if (( seed == 0 )); then
        mm=0
        drift=0
    fi

    awk -v row="$row" -v lib="$library" -v process="$process" -v vdd="$vdd" \
        -v temp="$temp" -v mm="$mm" -v seed="$seed" -v drift="$drift" \
        -v study="$study" -v corner="$corner" '
    BEGIN {
        split(row, f, " ")
        printf "* chain %s, corner %s, seed %d\n", f[1], corner, seed
        printf ".lib \"%s\" %s\n", lib, process
        printf ".param MC_MM_SWITCH=%d\n", mm
        printf ".option seed=%d\n", (seed > 0 ? seed : 1)
        printf ".temp %s\n", temp
        printf ".param vdd=%s\n", vdd
        printf ".param ib=%su ibuf=%su\n", f[3], f[4]
        printf ".param n1w=%s n1l=%s ncw=%s ncl=%s\n", f[5], f[6], f[7], f[8]
        printf ".param n2w=%s n2l=%s nbw=%s nbl=%s\n", f[9], f[10], f[11], f[12]
        printf ".param pw=%s pl=%s cx=%sp lsbp=%su\n", f[13], f[14], f[15], f[16]
        printf ".param cpbias=2p rnbias=100k cnbias=3p vdrain=0.3\n"
        printf ".csparam lsb={lsbp}\n"
        printf ".csparam drift=%d\n", drift
        printf ".include \"%s/stage.sp\"\n", study
        printf ".include \"%s/chain.sp\"\n", study
        printf ".end\n"
    }' > "$folder/job.sp"

    if (cd "$folder" && ngspice -b job.sp > job.log 2>&1); then
        grep '^fig ' "$folder/job.log" | awk '{ print $2, $4 }' > "$out"
    else
        echo "status failed" > "$out"
    fi
}

# ----------------------------------------------------------------------------
# Workers: one folder each, jobs dealt round robin
# ----------------------------------------------------------------------------

start=$(date +%s)
echo "== ${#jobs[@]} ngspice runs on $workers workers"

for (( worker = 0; worker < workers; worker++ )); do
    (
        folder=$work/worker$worker
        mkdir -p "$folder"
        echo "set num_threads=1" > "$folder/.spiceinit"
        for (( index = worker; index < ${#jobs[@]}; index += workers )); do
            run_job "$folder" ${jobs[index]}
        done
    ) &
done
wait

echo "== runs took $(( $(date +%s) - start )) s"
