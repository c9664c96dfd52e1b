#!/usr/bin/env bash
# ==============================================================================
# r4_variants.sh  sfdr with and without Cx and with a plain hold
# ==============================================================================
# Each version runs in a copy of the project under build/r4/, never in the product:
# as_drawn, no_cx (XMxp and XMxn deleted), conventional (S1 pull-downs deleted).
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them.
set -euo pipefail
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
for v in as_drawn no_cx conventional; do
  dir="$root/build/r4/$v"
  rm -rf "$dir"; mkdir -p "$dir"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
  case $v in
    no_cx)        sed -i '/^XMx[pn] /d' "$dir/cells/sfcore.sp" ;;
    conventional) sed -i '/^XMs1[pn] /d' "$dir/cells/sfcore.sp" ;;
  esac
  if [ "$v" != as_drawn ] && cmp -s "$root/cells/sfcore.sp" "$dir/cells/sfcore.sp"; then
    echo "r4: the $v edit changed nothing in cells/sfcore.sp" >&2; exit 1
  fi
  out=$(cd "$dir" && signoff sim signoff/minthold.toml sfdr --schematic --corner "$corner" --samples 0 2>&1 | grep -E "^sfdr $corner: [a-z_0-9]+=" || true)
  [ -n "$out" ] || { echo "r4: the $v run printed no figures (see $dir/build/signoff)" >&2; exit 1; }
  echo "$v $corner: $(echo "$out" | grep -oE '(sfdr_dbc|hd3_dbc|sinad_db)=[-0-9.]+' | tr '\n' ' ')"
done
