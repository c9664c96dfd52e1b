#!/usr/bin/env bash
# ============================================================================
# ripple_trace.sh  Ripple sidebands with blocks on a clean supply
# ============================================================================
# benches/ripple.sp at one corner (default tt) on copies of the project under
# build/ripple_trace/. A copy's deck adds a global ripple-free vddc at the
# corner's vdd; the named blocks take it in place of vdd:
#   as_drawn       none
#   followers      bias, the pCS and its cut switches, the nSF drains
#   clocks         clkgen, the kick driver in sfcore, amux and ota
#   no_ripple      none, and vdd carries no ripple
# The product's files are not changed.
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them.
set -euo pipefail
corner=${1:-tt}
shift || true
variants=${*:-as_drawn followers clocks no_ripple}
root=$(cd "$(dirname "$0")/.." && pwd)
for v in $variants; do
  dir="$root/build/ripple_trace/$v"
  rm -rf "$dir"; mkdir -p "$dir"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
  c="$dir/cells"
  sed -i 's/^Vdd   vdd    0      sin({vdd} 25m {frip} 0 0 0)/&\n.global vddc\nVddc  vddc   0      {vdd}/' "$dir/benches/ripple.sp"
  case $v in
    followers)
      sed -i -E '/^\.subckt/!s/ vdd( |$)/ vddc\1/g' "$c/bias.sp"
      sed -i -E 's/^(XMsw[pn] +s[pn] +pcut +)vdd +vdd/\1vddc vddc/; s/^(XMcs[pn] +vg[pn] +vbp +s[pn] +)vdd/\1vddc/' "$c/pfollower.sp"
      sed -i -E 's/^(XMsf[pn] +)vdd /\1vddc /' "$c/sfcore.sp" ;;
    clocks)
      sed -i -E '/^\.subckt/!s/ vdd( |$)/ vddc\1/g' "$c/clkgen.sp" "$c/amux.sp" "$c/ota.sp"
      sed -i -E 's/^(XMk[12]p +\S+ +\S+ +)vdd +vdd/\1vddc vddc/' "$c/sfcore.sp" ;;
    no_ripple)
      sed -i 's/^Vdd   vdd    0      sin({vdd} 25m {frip} 0 0 0)/Vdd   vdd    0      {vdd}/' "$dir/benches/ripple.sp" ;;
  esac
  if [ "$v" = followers ] || [ "$v" = clocks ]; then
    grep -rq vddc "$c" || { echo "ripple_trace: the $v edit changed nothing" >&2; exit 1; }
  fi
  out=$(cd "$dir" && signoff sim signoff/minthold.toml ripple --schematic --corner "$corner" --samples 0 2>&1 | grep -E "^ripple $corner: [a-z_0-9]+=" || true)
  [ -n "$out" ] || { echo "ripple_trace: the $v run printed no figures" >&2; exit 1; }
  echo "$v $corner: $(echo "$out" | grep -oE '(lower_dbc|upper_dbc|sideband_dbc)=[-0-9.]+' | tr '\n' ' ')"
done
