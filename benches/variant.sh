#!/usr/bin/env bash
# ============================================================================
# variant.sh  One bench on a copy with one cell edited
# ============================================================================
# usage: variant.sh NAME CELL SED_EXPRESSION BENCH CORNER
# Copies the project to build/variants/NAME, applies the sed expression to
# cells/CELL.sp there (CELL may be a comma-separated list; an expression of -
# leaves the copy as drawn), runs
# BENCH at CORNER (no mismatch samples) and prints its figures on one line.
# The product's files are not changed.
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them.
set -euo pipefail
[ $# -eq 5 ] || { echo "usage: variant.sh NAME CELL SED_EXPRESSION BENCH CORNER" >&2; exit 2; }
name=$1 cell=$2 expr=$3 bench=$4 corner=$5
root=$(cd "$(dirname "$0")/.." && pwd)
dir="$root/build/variants/$name"
rm -rf "$dir"; mkdir -p "$dir"
cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
if [ "$expr" != - ]; then
  changed=0
  for c in ${cell//,/ }; do
    sed -i -E "$expr" "$dir/cells/$c.sp"
    cmp -s "$root/cells/$c.sp" "$dir/cells/$c.sp" || changed=1
  done
  [ $changed = 1 ] || { echo "variant: $name changed nothing in cells/$cell.sp" >&2; exit 1; }
fi
out=$(cd "$dir" && signoff sim signoff/minthold.toml "$bench" --schematic --corner "$corner" --samples 0 2>&1 | grep -E "^$bench $corner: [a-z_0-9]+=" || true)
[ -n "$out" ] || { echo "variant: the $name run printed no figures" >&2; exit 1; }
echo "$name: ${out#*: }"
