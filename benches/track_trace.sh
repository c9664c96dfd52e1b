#!/usr/bin/env bash
# ============================================================================
# track_trace.sh  Track-mode HD3 traced to its device
# ============================================================================
# usage: track_trace.sh CORNER...   (default ss_hot ff_hot)
# benches/sfdr.sp on copies of the project under build/track_trace/CORNER/,
# each with one device of the signal path made ideal. These are diagnostics,
# not designs: the ideal parts are B elements. The current sources carry the
# clocked track currents that the as-drawn copy prints at the same corner.
#   as_drawn    no change
#   ncs_ideal   nCS pair as current sources into the cut switches, on with ncut
#   ncs_cut     nCS pair and cut switches as one current source to vss
#   pcs_ideal   pCS pair and its cut switches as current sources, on with pcut
#               low; vbp's cancelling capacitor goes with the gates it serves
#   body_source nSF body at its source (a well the kit's nMOS does not have)
#   gate_line   nCS gate line driven from vbn and grounded by a B element
#   cut_ideal   cut switches as 1 kS conductances while ncut is high
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them. The product's files are not changed.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(ss_hot ff_hot)
jobs=${J:-4}

figures='(sfdr_dbc|hd3_dbc|track_hd3_dbc|hold_term_dbc|hold_term_deg|cancel_db|gain_db|i_nsf_track_ua|i_pcs_track_ua)=[-0-9.e+]+'

copy() {
  local dir=$1
  rm -rf "$dir"; mkdir -p "$dir"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
}

run() {
  local dir=$1 corner=$2 out
  out=$(cd "$dir" && signoff sim signoff/minthold.toml sfdr --schematic --corner "$corner" --samples 0 2>&1 \
        | grep -E "^sfdr $corner: [a-z_0-9]+=" || true)
  [ -n "$out" ] || { echo "track_trace: $dir printed no figures" >&2; return 1; }
  echo "$(basename "$dir") $corner: $(echo "$out" | grep -oE "$figures" | tr '\n' ' ')"
}

# One copy's edit. $1 variant, $2 copy folder, $3 nSF current (A), $4 pCS current (A).
edit() {
  local v=$1 dir=$2 insf=$3 ipcs=$4
  local sf="$dir/cells/sfcore.sp" pf="$dir/cells/pfollower.sp"
  local on_n="max(0, min(1, v(ncut) / v(vdd)))" on_p="max(0, min(1, 1 - v(pcut) / v(vdd)))"
  case $v in
    as_drawn) ;;
    ncs_ideal)
      sed -i -E "s|^XMcsp .*|Bcsp  outp  xp    I = $insf * $on_n|; s|^XMcsn .*|Bcsn  outn  xn    I = $insf * $on_n|" "$sf" ;;
    ncs_cut)
      sed -i -E "s|^XMcsp .*|Bcsp  outp  vss   I = $insf * $on_n|; s|^XMcsn .*|Bcsn  outn  vss   I = $insf * $on_n|; /^XMct[pn] /d" "$sf" ;;
    pcs_ideal)
      sed -i -E "s|^XMcsp .*|Bcsp  vdd   vgp   I = $ipcs * $on_p|; s|^XMcsn .*|Bcsn  vdd   vgn   I = $ipcs * $on_p|; /^XMsw[pn] /d; /^XCc /d" "$pf"
      # the deck reads the pCS current from the device it replaces
      sed -i 's/@n\.x1\.xpf\.xmcsp\.nsg13_lv_pmos\[ids\]/@b.x1.xpf.bcsp[i]/g' "$dir/benches/sfdr.sp" ;;
    body_source)
      sed -i -E 's/^(XMsfp +vdd +vgp +outp +)vss /\1outp /; s/^(XMsfn +vdd +vgn +outn +)vss /\1outn /' "$sf" ;;
    gate_line)
      sed -i -E "/^XMg(s|sp|d) /d; s|^(XMb2p .*)|\1\nBgl   gl    vss   V = v(vbn) * $on_n|" "$sf" ;;
    cut_ideal)
      sed -i -E "s|^XMctp .*|Bctp  xp    vss   I = v(xp) * 1e3 * $on_n|; s|^XMctn .*|Bctn  xn    vss   I = v(xn) * 1e3 * $on_n|" "$sf" ;;
    *) echo "track_trace: no variant $v" >&2; return 1 ;;
  esac
  if [ "$v" != as_drawn ] && cmp -s "$root/cells/sfcore.sp" "$sf" && cmp -s "$root/cells/pfollower.sp" "$pf"; then
    echo "track_trace: the $v edit changed nothing" >&2; return 1
  fi
}

export -f run
export figures
variants=(ncs_ideal ncs_cut pcs_ideal body_source gate_line cut_ideal)

# as drawn at every corner first: the ideal sources take its track currents
mkdir -p "$root/build/track_trace"
for corner in "${corners[@]}"; do
  copy "$root/build/track_trace/$corner/as_drawn"
  echo "$root/build/track_trace/$corner/as_drawn $corner"
done | xargs -P "$jobs" -L1 bash -c 'run "$0" "$1"' | tee "$root/build/track_trace/as_drawn.txt"

for corner in "${corners[@]}"; do
  base="$root/build/track_trace/$corner"
  line=$(grep -E "^as_drawn $corner: " "$root/build/track_trace/as_drawn.txt" || true)
  insf=$(echo "$line" | grep -oE 'i_nsf_track_ua=[-0-9.e+]+' | cut -d= -f2)
  ipcs=$(echo "$line" | grep -oE 'i_pcs_track_ua=[-0-9.e+]+' | cut -d= -f2)
  [ -n "$insf" ] && [ -n "$ipcs" ] || { echo "track_trace: no track currents at $corner" >&2; exit 1; }
  insf=$(awk -v u="$insf" 'BEGIN { printf "%.4e", u * 1e-6 }')
  ipcs=$(awk -v u="$ipcs" 'BEGIN { printf "%.4e", u * 1e-6 }')
  for v in "${variants[@]}"; do
    copy "$base/$v"
    edit "$v" "$base/$v" "$insf" "$ipcs"
    echo "$base/$v $corner"
  done
done | xargs -P "$jobs" -L1 bash -c 'run "$0" "$1"'
