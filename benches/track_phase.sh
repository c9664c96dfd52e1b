#!/usr/bin/env bash
# ============================================================================
# track_phase.sh  Track-mode HD3 phase traced to a capacitance
# ============================================================================
# usage: track_phase.sh [-c] [-f "FIN..."] [-v "VARIANT..."] CORNER...
#        (defaults: -f "121.09375e6 35.15625e6", every variant, tt)
# benches/sfdr.sp on copies of the project under build/track_phase/CORNER/FIN/,
# each with one capacitance of the track path removed or made linear. These
# are diagnostics, not designs: ideal C and B elements stand in for devices.
#   as_drawn       no change
#   rs5            source resistors Rsp, Rsn at 5 rather than 50 ohm
#   cx_linear      Cx pair as linear capacitors of their track-bias value
#   cx_none        Cx pair removed
#   nsf_junction   nSF pair without junctions (source on the hold node)
#   ncs_junction   nCS pair and cut switches without junctions
#   amux_junction  amux hold-node switch without junctions
#   hold_junction  all three above together
#   nsf_cgd        nSF drain from a source that follows vgp at its track
#                  offset, so Cgd sees no signal; this also takes the signal
#                  off the nSF's Vds (its output conductance term)
#   nsf_body       nSF body at its source: no body effect, no body charge
#   psf_drain      pSF drain from a source that follows vgp at its track
#                  offset, so the pSF's Vds and Cgd see no signal (and its
#                  output conductance term goes too)
#   nsf_overlap    nSF pair without gate overlap and fringe capacitance
#   ncs_overlap    nCS pair without gate overlap and fringe capacitance
#   pcs_junction   pCS pair without junctions (drain on vgp)
#   psf_junction   pSF pair without junctions (drain to its well on vgp)
#   vgp_junction   pCS, pSF and S1 pull-downs without junctions
# A device without junctions is a copy of the kit's subcircuit whose three
# junction capacitance factors are 1e-3. One without overlap has LOV 0.1 nm
# and CFRW 0 in its model cards; its DC current is unchanged.
# With -c the clock is held low, so that the core tracks throughout and the
# track read is the continuous track-mode output (folders FIN_ct, no hold
# check). The probe lines added to every deck save vgp and print the track
# common modes. Each line gives the track HD3 and its change from as_drawn
# at the same corner and tone, as a phasor against the fundamental's cube.
# With two tones, each change is split into S + D f / f_high: a static part S
# and a part D that grows with frequency.
# Runs on the schematic core (--schematic). The product's files are not changed.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
all_variants="rs5 cx_linear cx_none nsf_junction ncs_junction amux_junction hold_junction nsf_cgd nsf_body psf_drain nsf_overlap ncs_overlap pcs_junction psf_junction vgp_junction"
fins="121.09375e6 35.15625e6"
variants=$all_variants
continuous=0
while getopts "cf:v:" option; do
  case $option in
    c) continuous=1 ;;
    f) fins=$OPTARG ;;
    v) variants=$OPTARG ;;
    *) echo "usage: track_phase.sh [-c] [-f \"FIN...\"] [-v \"VARIANT...\"] CORNER..." >&2; exit 2 ;;
  esac
done
shift $((OPTIND - 1))
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(tt)
jobs=${J:-3}
out=$root/build/track_phase
figures='(track_hd3_dbc|track_hd3_deg|hd3_dbc|gain_db|i_nsf_track_ua|vgp_track_v|out_track_v)=[-0-9.e+]+'

fail() { echo "track_phase: $*" >&2; exit 1; }
label() { awk -v f="$1" -v c="$continuous" 'BEGIN { printf "%.6gM%s", f / 1e6, c ? "_ct" : "" }'; }
figure() { grep -oE "(^| )$2=[-0-9.e+]+" "$1" | head -1 | cut -d= -f2; }

# ---- copies ----------------------------------------------------------------
copy() {
  local dir=$1 deck=$1/benches/sfdr.sp
  rm -rf "$dir"; mkdir -p "$dir"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"
  sed -i -E 's/^(save outp outn .*)$/\1 x1.vgp x1.vgn/' "$deck"
  sed -i -E 's/^(meas tran ipcs_avg .*)$/\1\nlet vg_cm = (v(x1.vgp) + v(x1.vgn)) \/ 2\nlet out_cm = (v(outp) + v(outn)) \/ 2\nmeas tran vgp_track_v avg vg_cm from=$\&i1 to=$\&i2\nmeas tran out_track_v avg out_cm from=$\&i1 to=$\&i2/' "$deck"
  [ "$(grep -cE '^(save .* x1\.vgn|meas tran (vgp|out)_track_v )' "$deck")" = 3 ] || fail "the probe lines did not go into $deck"
  [ "$continuous" = 1 ] || return 0
  replace "$deck" Vck "Vck ck 0 0"
  [ "$(grep -cE '^meas tran hold_tenth |^echo "hold_edge_ps' "$deck")" = 2 ] || fail "no hold check in $deck"
  sed -i '/^meas tran hold_tenth /,/^echo "hold_edge_ps/d' "$deck"
}

# Replace one line, which must exist once: file, instance name, sed replacement
# of the whole line.
replace() {
  local file=$1 name=$2 line=$3
  [ "$(grep -cE "^$name " "$file")" = 1 ] || fail "$name is not in $file once"
  sed -i -E "s|^$name .*|$line|" "$file"
}

# Kit devices without junctions (nj) or without overlap (no) for the
# instances named, in a library that the deck includes. The model cards are
# written into the copy because signoff drops an include nested inside a
# subcircuit.
swap_device() {
  local dir=$1 file=$2 kind=$3 library=$1/lv_$3.lib; shift 3
  local name type
  if [ ! -f "$library" ]; then
    for type in nmos pmos; do
      sed -n "/^\.subckt sg13_lv_$type /,/^\.ends/p" "$models/sg13g2_moslv_mod.lib" | sed -E \
        -e "s|^\.subckt sg13_lv_$type |.subckt sg13_lv_${type}_$kind |" \
        -e "/^\.include sg13g2_moslv_parm\.lib/{r $models/sg13g2_moslv_parm.lib" -e "d}"
    done > "$library"
    case $kind in
      nj) sed -i -E "s/^(\+ w=0\.35u .*)$/\1 sg13g2_lv_TYPE_cjorbot=1e-3 sg13g2_lv_TYPE_cjorsti=1e-3 sg13g2_lv_TYPE_cjorgat=1e-3/" "$library"
          awk '/^\.subckt sg13_lv_pmos_/ { t = "pmos" } /^\.subckt sg13_lv_nmos_/ { t = "nmos" } { gsub(/TYPE/, t); print }' "$library" > "$library.tmp"
          mv "$library.tmp" "$library"
          [ "$(grep -cE 'sg13g2_lv_(n|p)mos_cjorgat=1e-3' "$library")" = 2 ] || fail "the junction-free kit devices are incomplete" ;;
      no) sed -i -E "s/ lov( +)=  '[^']*'/ lov\1=  1e-10/; s/ cfrw( +)=  '[^']*'/ cfrw\1=  0.0/" "$library"
          grep -q " lov  *=  1e-10" "$library" && ! grep -qE " (lov|cfrw)  *=  '" "$library" || fail "the overlap-free kit devices are incomplete" ;;
    esac
    sed -i -E 's|^(\.include \$ROOT/cells/minthold\.sp)$|\1\n.include LIBRARY|' "$dir/benches/sfdr.sp"
    sed -i "s|^\.include LIBRARY$|.include $library|" "$dir/benches/sfdr.sp"
    grep -q "lv_$kind\.lib" "$dir/benches/sfdr.sp" || fail "the deck in $dir does not include lv_$kind.lib"
  fi
  for name in "$@"; do
    [ "$(grep -cE "^$name .* sg13_lv_(n|p)mos " "$file")" = 1 ] || fail "$name is not a kit device in $file once"
    sed -i -E "s/^($name .* sg13_lv_(n|p)mos) /\1_$kind /" "$file"
  done
}
no_junction() { local dir=$1 file=$2; shift 2; swap_device "$dir" "$file" nj "$@"; }

# One copy's edit: variant, copy folder, Cx track value (F), vgp track level
# (V), supply (V).
edit() {
  local v=$1 dir=$2 cx=$3 vgp=$4 vdd=$5
  local sf=$dir/cells/sfcore.sp pf=$dir/cells/pfollower.sp mux=$dir/cells/amux.sp deck=$dir/benches/sfdr.sp
  case $v in
    rs5)
      replace "$deck" Rsp "Rsp sp vinp 5"
      replace "$deck" Rsn "Rsn sn vinn 5" ;;
    cx_linear)
      replace "$sf" XMxp "Cxp     outn  vgp   $cx"
      replace "$sf" XMxn "Cxn     outp  vgn   $cx" ;;
    nsf_junction) no_junction "$dir" "$sf" XMsfp XMsfn ;;
    ncs_junction) no_junction "$dir" "$sf" XMcsp XMcsn XMctp XMctn ;;
    amux_junction) no_junction "$dir" "$mux" XMa_n XMa_p ;;
    hold_junction)
      no_junction "$dir" "$sf" XMsfp XMsfn XMcsp XMcsn XMctp XMctn
      no_junction "$dir" "$mux" XMa_n XMa_p ;;
    nsf_cgd)
      local offset
      offset=$(awk -v d="$vdd" -v g="$vgp" 'BEGIN { printf "%.5f", d - g }')
      replace "$sf" XMsfp "XMsfp   dp    vgp   outp  vss   sg13_lv_nmos  w=240u  l=0.5u   ng=24\nBdp     dp    vss   V = v(vgp) + $offset"
      replace "$sf" XMsfn "XMsfn   dn    vgn   outn  vss   sg13_lv_nmos  w=240u  l=0.5u   ng=24\nBdn     dn    vss   V = v(vgn) + $offset" ;;
    nsf_body)
      replace "$sf" XMsfp "XMsfp   vdd   vgp   outp  outp  sg13_lv_nmos  w=240u  l=0.5u   ng=24"
      replace "$sf" XMsfn "XMsfn   vdd   vgn   outn  outn  sg13_lv_nmos  w=240u  l=0.5u   ng=24" ;;
    psf_drain)
      replace "$pf" XMsfp "XMsfp   dp    vinp  vgp   vgp   sg13_lv_pmos  w=360u  l=0.13u  ng=36\nBdp     dp    vss   V = v(vgp) - $vgp"
      replace "$pf" XMsfn "XMsfn   dn    vinn  vgn   vgn   sg13_lv_pmos  w=360u  l=0.13u  ng=36\nBdn     dn    vss   V = v(vgn) - $vgp" ;;
    cx_none)
      [ "$(grep -cE '^XMx[pn] ' "$sf")" = 2 ] || fail "the Cx pair is not in $sf"
      sed -i -E '/^XMx[pn] /d' "$sf" ;;
    nsf_overlap) swap_device "$dir" "$sf" no XMsfp XMsfn ;;
    ncs_overlap) swap_device "$dir" "$sf" no XMcsp XMcsn ;;
    pcs_junction) no_junction "$dir" "$pf" XMcsp XMcsn ;;
    psf_junction) no_junction "$dir" "$pf" XMsfp XMsfn ;;
    vgp_junction)
      no_junction "$dir" "$pf" XMcsp XMcsn XMsfp XMsfn
      no_junction "$dir" "$sf" XMs1p XMs1n XMs1bp XMs1bn ;;
    *) fail "no variant $v" ;;
  esac
  if diff -rq "$root/cells" "$dir/cells" >/dev/null && diff -q "$reference/deck" "$deck" >/dev/null; then
    fail "the $v edit changed nothing"
  fi
}

# ---- runs ------------------------------------------------------------------
run() {
  local dir=$1 corner=$2 fin=$3 line
  (cd "$dir" && signoff sim signoff/minthold.toml sfdr --schematic --corner "$corner" --samples 0 --at "fin=$fin" > run.log 2>&1) || true
  line=$(grep -E "^sfdr $corner( [^:]*)?: [a-z_0-9]+=" "$dir/run.log" | grep -oE "$figures" | tr '\n' ' ' || true)
  case $line in
    *track_hd3_deg=*) echo "$line" > "$dir/figures.txt" ;;
    *) echo "track_phase: $dir printed no figures (see run.log)" >&2; return 1 ;;
  esac
}
export -f run
export figures

# Linear Cx of the track bias: the Cx device copy with its gate at vgp and
# its other three terminals at the hold node, AC at the gate.
cx_track() {
  local base=$1 vgp=$2 node=$3 deck=$1/cx_track.sp sim=$1/build/signoff/minthold.sim.sfdr
  local run_deck
  run_deck=$(find "$sim/spec/sfdr" -name run.sp | head -1)
  [ -n "$run_deck" ] || fail "no run deck under $sim"
  {
    sed '/^\.include cells\.spice/,$d' "$run_deck"
    echo "Vg g 0 dc $vgp ac 1"
    echo "Vn n 0 dc $node"
    grep -E '^XMxp ' "$root/cells/sfcore.sp" | sed -E 's/^XMxp +outn +vgp +outn +outn /XMx n g n n /'
    printf '.control\nac lin 1 1e8 1e8\nlet cx = abs(imag(i(vn))) / (2 * pi * 1e8)\nprint cx\n.endc\n.end\n'
  } > "$deck"
  cp "$sim/spice/.spiceinit" "$base/.spiceinit"
  (cd "$base" && ngspice -b cx_track.sp 2>&1) | grep -oE '^cx = [0-9.e+-]+' | cut -d' ' -f3
}

mkdir -p "$out"
reference=$(mktemp -d "$out/.reference.XXXX")
trap 'rm -rf "$reference"' EXIT
copy "$reference/copy"
cp "$reference/copy/benches/sfdr.sp" "$reference/deck"
rm -rf "$reference/copy"

# as drawn at every corner and tone first: the copies take its track levels
for corner in "${corners[@]}"; do
  for fin in $fins; do
    dir=$out/$corner/$(label "$fin")/as_drawn
    copy "$dir"
    echo "$dir $corner $fin"
  done
done | xargs -P "$jobs" -L1 bash -c 'run "$0" "$1" "$2"'

for corner in "${corners[@]}"; do
  first=$out/$corner/$(label "${fins%% *}")/as_drawn
  vgp=$(figure "$first/figures.txt" vgp_track_v)
  node=$(figure "$first/figures.txt" out_track_v)
  vdd=$(grep -m1 -oE '^\.param vdd=[0-9.]+' "$(find "$first/build" -name run.sp | head -1)" | cut -d= -f2)
  [ -n "$vgp" ] && [ -n "$node" ] && [ -n "$vdd" ] || fail "no track levels at $corner"
  cx=$(cx_track "$first" "$vgp" "$node")
  [ -n "$cx" ] || fail "no Cx track value at $corner"
  echo "$corner: vgp $vgp V, hold node $node V, vdd $vdd V, Cx $cx F" > "$out/$corner/levels.txt"
  for fin in $fins; do
    for v in $variants; do
      dir=$out/$corner/$(label "$fin")/$v
      copy "$dir"
      edit "$v" "$dir" "$cx" "$vgp" "$vdd"
      echo "$dir $corner $fin"
    done
  done
done | xargs -P "$jobs" -L1 bash -c 'run "$0" "$1" "$2"'

# ---- figures ---------------------------------------------------------------
# phasor of the track HD3 from size (dBc) and phase (deg)
phasor() {
  local f=$1/figures.txt
  [ -f "$f" ] || fail "$1 has no figures"
  echo "$(figure "$f" track_hd3_dbc) $(figure "$f" track_hd3_deg)"
}

for corner in "${corners[@]}"; do
  cat "$out/$corner/levels.txt"
  set -- $fins
  high=$1; low=${2:-}
  for v in as_drawn $variants; do
    for fin in $fins; do
      dir=$out/$corner/$(label "$fin")/$v
      f=$dir/figures.txt
      read -r db deg <<< "$(phasor "$dir")"
      read -r db0 deg0 <<< "$(phasor "$out/$corner/$(label "$fin")/as_drawn")"
      awk -v v="$v" -v c="$corner" -v fl="$(label "$fin")" -v db="$db" -v deg="$deg" -v db0="$db0" -v deg0="$deg0" \
          -v h3="$(figure "$f" hd3_dbc)" -v g="$(figure "$f" gain_db)" -v i="$(figure "$f" i_nsf_track_ua)" '
        BEGIN {
          r = atan2(0, -1) / 180
          x = 10 ^ (db / 20) * cos(deg * r) - 10 ^ (db0 / 20) * cos(deg0 * r)
          y = 10 ^ (db / 20) * sin(deg * r) - 10 ^ (db0 / 20) * sin(deg0 * r)
          m = sqrt(x * x + y * y)
          change = (v == "as_drawn") ? "change=-" : sprintf("change=%.2f dBc at %.1f deg", 20 * log(m > 1e-15 ? m : 1e-15) / log(10), atan2(y, x) / r)
          printf "%-14s %-7s %-10s track_hd3_dbc=%.3f track_hd3_deg=%.2f %s hd3_dbc=%s gain_db=%s i_nsf_track_ua=%s\n", v, c, fl, db, deg, change, h3, g, i
        }'
    done
    [ -n "$low" ] || continue
    read -r dbh degh <<< "$(phasor "$out/$corner/$(label "$high")/$v")"
    read -r dbl degl <<< "$(phasor "$out/$corner/$(label "$low")/$v")"
    read -r dbh0 degh0 <<< "$(phasor "$out/$corner/$(label "$high")/as_drawn")"
    read -r dbl0 degl0 <<< "$(phasor "$out/$corner/$(label "$low")/as_drawn")"
    awk -v v="$v" -v c="$corner" -v fh="$high" -v fl="$low" -v dbh="$dbh" -v degh="$degh" -v dbl="$dbl" -v degl="$degl" \
        -v dbh0="$dbh0" -v degh0="$degh0" -v dbl0="$dbl0" -v degl0="$degl0" '
      function db(x, y) { return 20 * log(sqrt(x * x + y * y) > 1e-15 ? sqrt(x * x + y * y) : 1e-15) / log(10) }
      BEGIN {
        r = atan2(0, -1) / 180
        hx = 10 ^ (dbh / 20) * cos(degh * r); hy = 10 ^ (dbh / 20) * sin(degh * r)
        lx = 10 ^ (dbl / 20) * cos(degl * r); ly = 10 ^ (dbl / 20) * sin(degl * r)
        if (v != "as_drawn") {
          hx -= 10 ^ (dbh0 / 20) * cos(degh0 * r); hy -= 10 ^ (dbh0 / 20) * sin(degh0 * r)
          lx -= 10 ^ (dbl0 / 20) * cos(degl0 * r); ly -= 10 ^ (dbl0 / 20) * sin(degl0 * r)
        }
        k = 1 - fl / fh
        dx = (hx - lx) / k; dy = (hy - ly) / k
        sx = hx - dx; sy = hy - dy
        printf "%-14s %-7s split      %s S=%.2f dBc at %.1f deg D=%.2f dBc at %.1f deg\n", v, c,
               (v == "as_drawn") ? "track term" : "change    ", db(sx, sy), atan2(sy, sx) / r, db(dx, dy), atan2(dy, dx) / r
      }'
  done
done | tee "$out/summary_$(IFS=_; echo "${corners[*]}")_$(for fin in $fins; do label "$fin"; echo; done | paste -sd_).txt"
