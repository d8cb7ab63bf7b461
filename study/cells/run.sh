#!/usr/bin/env bash
# ============================================================================
# run.sh                 Cell sizing and bench runs at the four corners
# ============================================================================

set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the installed SKY130 PDK}"

# usage: run.sh NAME DECK [INCLUDE...]; writes work/NAME/CORNER/run.log
name=$1
deck=$(realpath "$2")
shift 2
includes=()
for file in "$@"; do
    includes+=("$(realpath "$file")")
done

here=$(cd "$(dirname "$0")" && pwd)
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
corners=${CORNERS:-"tt ss ff sscold"}
seed=${SEED:-0}

run_corner() {
    local corner=$1 process vdd temp
    case $corner in
        tt)     process=tt vdd=1.80 temp=27  ;;
        ss)     process=ss vdd=1.62 temp=85  ;;
        ff)     process=ff vdd=1.98 temp=-40 ;;
        sscold) process=ss vdd=1.62 temp=-40 ;;
        *) echo "unknown corner $corner" >&2; return 1 ;;
    esac

    local folder=$here/work/$name/$corner
    if (( seed > 0 )); then
        folder=$here/work/$name/$corner.$seed
    fi
    mkdir -p "$folder"
    echo "set num_threads=1" > "$folder/.spiceinit"

    # Header as signoff writes it, then the cells, then the deck less its title
    {
        echo "* $name, corner $corner, seed $seed"
        echo ".lib \"$library\" $process"
        if (( seed > 0 )); then
            echo ".param MC_MM_SWITCH=1"
            echo ".option seed=$seed"
        fi
        echo ".param vdd=$vdd"
        echo ".temp $temp"
        for file in "${includes[@]}"; do
            echo ".include \"$file\""
        done
        tail -n +2 "$deck"
    } > "$folder/run.sp"

    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || echo "$corner: ngspice failed" >&2
}

for corner in $corners; do
    run_corner "$corner" &
done
wait
