#!/usr/bin/env bash
# ============================================================================
# ripple_trace.sh  Ripple sidebands with one supply terminal made clean
# ============================================================================
# benches/ripple.sp at one corner (default tt) on copies of the project under
# build/ripple_trace/CORNER/. A copy's deck adds a global ripple-free vddc at
# the corner's vdd; the named devices take it in place of vdd:
#   as_drawn    none
#   nsf_drain   the nSF drains
#   pcs         the pCS with its cut switches and body, and its gate bias
#   vbn_leg     the pMOS sources of the nMOS bias legs (the nCS current)
#   clocks      clkgen, and the gate of the bias's cut-switch copy with it
#   kick        the kick driver in sfcore
#   gate_line   sfcore's ncut buffer and the gate line's pMOS switch
#   test_path   amux, ota, and the vbota and vpark legs
#   vbp_ideal   the vbp leg and its decoupling on vddc, and vbp then moved by
#               the ripple through an ideal source, so that every pMOS copy
#               sees its Vsg clean (a diagnostic, no design)
#   no_ripple   none, and vdd carries no ripple
# Names joined by + make one copy with each of their edits (pcs+clocks).
# In a copy whose clkgen is on vddc, hold swings to vddc while the bench reads
# its edge against half of vdd, so that copy's edge figures mean nothing.
# A device whose gate bias is referred to vdd (the pCS and the nMOS legs' pMOS
# sources take vbp) takes its gate from a clean copy of the vbp reference leg,
# fed by a second 50 uA reference, so that only its supply terminal changes.
# Every copy carries that leg; it loads only vddc.
# The product's files are not changed. Runs on the schematic core
# (--schematic): the copies edit the cells, and the drawn core would not
# follow them. J copies run at once (default 2).
set -euo pipefail
corner=${1:-tt}
shift || true
variants=${*:-as_drawn nsf_drain pcs vbn_leg clocks kick gate_line test_path vbp_ideal pcs+clocks pcs+clocks+nsf_drain+vbn_leg}
J=${J:-2}
root=$(cd "$(dirname "$0")/.." && pwd)
base="$root/build/ripple_trace/$corner"

clean_reference() {
  # a copy of the vbp leg and its decoupling on vddc, at vbp2 from iref2
  sed -i 's/^\.ends bias/XMr1s2  a12   vss   vddc  vddc  sg13_lv_pmos  w=6u    l=0.13u  ng=1\
XMr12   b12   vbp2  a12   vddc  sg13_lv_pmos  w=15u   l=0.2u   ng=2\
XMr1c2  vbp2  iref2 b12   vddc  sg13_lv_pmos  w=15u   l=0.2u   ng=2\
XR12    vbp2  iref2 vss   rppd  w=1u    l=22u\
XCdp2   vddc  vbp2  cap_cmim      w=36u   l=36u\
.ends bias/' "$1/bias.sp"
}

run_variant() {
  local v=$1 dir="$base/$1" c="$base/$1/cells"
  rm -rf "$dir"; mkdir -p "$dir"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
  sed -i 's/^Vdd   vdd    0      sin({vdd} 25m {frip} 0 0 0)/&\n.global vddc vbp2 iref2\nVddc  vddc   0      {vdd}\nIref2 iref2  0      50u/' \
    "$dir/benches/ripple.sp"
  clean_reference "$c"
  for part in ${v//+/ }; do
  case $part in
    nsf_drain)
      sed -i -E 's/^(XMsf[pn] +)vdd /\1vddc /' "$c/sfcore.sp" ;;
    pcs)
      sed -i -E 's/^(XMsw[pn] +s[pn] +pcut +)vdd +vdd/\1vddc vddc/; s/^(XMcs[pn] +vg[pn] +)vbp( +s[pn] +)vdd/\1vbp2\2vddc/; s/^(XCc +)vbp /\1vbp2 /' \
        "$c/pfollower.sp" ;;
    vbn_leg)
      sed -i -E 's/^(XMr[25]s +a[25] +vss +)vdd +vdd/\1vddc vddc/; s/^(XMr[25] +b[25] +)vbp( +a[25] +)vdd/\1vbp2\2vddc/; s/^(XMr[25]c +vbnc +)iref( +b[25] +)vdd/\1iref2\2vddc/' \
        "$c/bias.sp" ;;
    clocks)
      sed -i -E '/^\.subckt/!s/ vdd( |$)/ vddc\1/g' "$c/clkgen.sp"
      sed -i -E 's/^(XMr2x +d2 +)vdd /\1vddc /' "$c/bias.sp" ;;
    kick)
      sed -i -E 's/^(XMk[12]p +\S+ +\S+ +)vdd +vdd/\1vddc vddc/' "$c/sfcore.sp" ;;
    gate_line)
      sed -i -E 's/^(XMb[12]p +\S+ +\S+ +)vdd +vdd/\1vddc vddc/; s/^(XMgsp +gl +nb +vbn +)vdd/\1vddc/' "$c/sfcore.sp" ;;
    test_path)
      sed -i -E '/^\.subckt/!s/ vdd( |$)/ vddc\1/g' "$c/amux.sp" "$c/ota.sp"
      sed -i -E 's/^(XMr3 +vbota +vbota +)vdd +vdd/\1vddc vddc/; s/^(XMr3x +d3 +)vdd /\1vddc /; s/^(XR4a +)vdd /\1vddc /' "$c/bias.sp" ;;
    vbp_ideal)
      sed -i -E '/^XM(r1s|r1|r1c) /{s/ vdd( |$)/ vddc\1/g; s/ vbp / vbpc /g}; s/^(XR1 +)vbp /\1vbpc /; s/^XCdp +vdd +vbp /XCdp    vddc  vbpc /' "$c/bias.sp"
      sed -i 's/^\.ends bias/Evbp    vbp   vbpc  vdd   vddc  1\n.ends bias/' "$c/bias.sp" ;;
    no_ripple)
      sed -i 's/^Vdd   vdd    0      sin({vdd} 25m {frip} 0 0 0)/Vdd   vdd    0      {vdd}/' "$dir/benches/ripple.sp" ;;
  esac
  done
  if [ "$v" != as_drawn ] && [ "$v" != no_ripple ]; then
    for part in ${v//+/ }; do
      case $part in nsf_drain|pcs|vbn_leg|clocks|kick|gate_line|test_path|vbp_ideal) ;;
        *) echo "ripple_trace: no variant $part" >&2; return 1 ;; esac
    done
    if [ "$(diff "$root/cells" "$c" | grep -c '^>')" -le 5 ]; then
      echo "ripple_trace: the $v edit changed nothing" >&2; return 1
    fi
  fi
  local out
  out=$(cd "$dir" && signoff sim signoff/minthold.toml ripple --schematic --corner "$corner" --samples 0 --out "$dir/sim" 2>&1 \
        | grep -E "^ripple $corner: [a-z_0-9]+=" || true)
  [ -n "$out" ] || { echo "ripple_trace: the $v run printed no figures" >&2; return 1; }
  echo "$v $corner: $(echo "$out" | grep -oE '\b(track_am_dbc|track_pm_dbc|track_sideband_dbc|am_dbc|pm_dbc|hold_am_dbc|hold_pm_dbc|sideband_dbc|edge_pp_ps)=[-0-9.]+' | tr '\n' ' ')" \
    > "$dir/result.txt"
}

mkdir -p "$base"
status=0
pids=()
for v in $variants; do
  while [ "$(jobs -rp | wc -l)" -ge "$J" ]; do sleep 2; done
  run_variant "$v" & pids+=($!)
done
for p in "${pids[@]}"; do wait "$p" || status=1; done
for v in $variants; do cat "$base/$v/result.txt" 2>/dev/null || echo "$v $corner: no figures"; done
exit $status
