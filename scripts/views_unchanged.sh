#!/usr/bin/env bash
# ============================================================================
# views_unchanged.sh     Views of this tree against those of a commit
# ============================================================================

set -euo pipefail

base=${1:?usage: views_unchanged.sh COMMIT}
root=$(cd "$(dirname "$0")/.." && pwd)
cargo=${CARGO:-cargo}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Writes the views of the tree in $1, built in the target folder $2, into $3
views() {
    local tree=$1 target=$2 out=$3
    (cd "$tree" && CARGO_TARGET_DIR=$target "$cargo" build --release --locked --quiet)
    "$target/release/mirrorkit" build --out "$out" >/dev/null
}

# ----------------------------------------------------------------------------
# Both sets of views
# ----------------------------------------------------------------------------

commit=$(git -C "$root" rev-parse --verify "$base^{commit}")
mkdir -p "$work/base"
git -C "$root" archive --format=tar "$commit" | tar -x -C "$work/base"

# The commit's files carry its date. They are touched, because cargo would otherwise take
# a binary of a newer tree in a reused BASE_TARGET_DIR for theirs.
find "$work/base" -type f -exec touch {} +
views "$work/base" "${BASE_TARGET_DIR:-$work/target}" "$work/before"
views "$root" "${CARGO_TARGET_DIR:-$root/target}" "$work/after"

# ----------------------------------------------------------------------------
# Comparison, file by file
# ----------------------------------------------------------------------------

differ=0
files=$( (cd "$work/before" && find . -type f; cd "$work/after" && find . -type f) | sort -u)
for file in $files; do
    name=${file#./}
    if [ ! -f "$work/before/$name" ] || [ ! -f "$work/after/$name" ]; then
        echo "views-unchanged: $name is written by one tree only"
        differ=$((differ + 1))
    elif ! cmp -s "$work/before/$name" "$work/after/$name"; then
        echo "views-unchanged: $name differs"
        differ=$((differ + 1))
    fi
done
count=$(echo "$files" | wc -l)
if [ "$differ" -gt 0 ]; then
    echo "views-unchanged: $differ of $count files differ from ${commit:0:12}"
    exit 1
fi
echo "views-unchanged: all $count files match ${commit:0:12}"
