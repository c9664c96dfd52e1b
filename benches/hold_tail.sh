#!/usr/bin/env bash
# ============================================================================
# hold_tail.sh  Slow paths inside the hold, core variants
# ============================================================================
# benches/hold_tail.sp at one corner (default ff_hot) on copies of the
# project under build/hold_tail/, each with one change to cells/sfcore.sp:
#   as_drawn   no change
#   no_cx      the Cx pair XMxp, XMxn deleted
#   s1x2       S1 pull-downs at twice the width
#   cut90      nCS cut switches at 90 um
#   xk2, xk3   a cap_cmim of 2 or 3 um square from kick to each nCS source
#              node (xp, xn), which returns the charge the gate line's fall
#              takes from those nodes
# The product's files are not changed.
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them.
set -euo pipefail
corner=${1:-ff_hot}
root=$(cd "$(dirname "$0")/.." && pwd)
for v in as_drawn no_cx s1x2 cut90 xk2 xk3; do
  dir="$root/build/hold_tail/$v"
  rm -rf "$dir"; mkdir -p "$dir"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
  f="$dir/cells/sfcore.sp"
  case $v in
    no_cx) sed -i '/^XMx[pn] /d' "$f" ;;
    s1x2)  sed -i -E 's/^(XMs1[pn] .*)w=8u( +l=0.13u +)ng=2/\1w=16u\2ng=4/' "$f" ;;
    cut90) sed -i -E 's/^(XMct[pn] .*)w=60u( +l=0.13u +)ng=20/\1w=90u\2ng=30/' "$f" ;;
    xk2)   sed -i -E 's/^XMctn .*/&\nXCxkp xp kick cap_cmim w=2u l=2u\nXCxkn xn kick cap_cmim w=2u l=2u/' "$f" ;;
    xk3)   sed -i -E 's/^XMctn .*/&\nXCxkp xp kick cap_cmim w=3u l=3u\nXCxkn xn kick cap_cmim w=3u l=3u/' "$f" ;;
  esac
  if [ "$v" != as_drawn ] && cmp -s "$root/cells/sfcore.sp" "$f"; then
    echo "hold_tail: the $v edit changed nothing" >&2; exit 1
  fi
  out=$(cd "$dir" && signoff sim signoff/minthold.toml hold_tail --schematic --corner "$corner" --samples 0 2>&1 | grep -E "^hold_tail $corner: [a-z_0-9]+=" || true)
  [ -n "$out" ] || { echo "hold_tail: the $v run printed no figures" >&2; exit 1; }
  echo "$v $corner: $(echo "$out" | grep -oE '(hold_tail_mv_per_v|i_ncs_hold_na|x_hold_mv)=[-0-9.]+' | tr '\n' ' ')"
done
