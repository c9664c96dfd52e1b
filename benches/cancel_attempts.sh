#!/usr/bin/env bash
# ============================================================================
# cancel_attempts.sh  The cancellation's retune, one change at a time
# ============================================================================
# usage: cancel_attempts.sh [VARIANT...]   (default: all, in the order below)
# benches/sfdr.sp at the four corners on copies of the project under
# build/cancel_attempts/VARIANT, each with the core redrawn from its edited
# layout/sfcore.py and simulated extracted, with clkgen drawn as it is. J copies run at a time (default
# 2, four corners each). The product's files are not changed.
#   as_drawn      no change
#   before        cells/sfcore.sp and layout/sfcore.py of commit e2548d1
#   nsf240_only   e2548d1 with the nSF alone at 240 um
#   no_s1b        the second S1 pull-down deleted
#   gd_2u         the gate-line pull-down at 2 um, as before
#   x_adjacent    the xp and xn tracks side by side, as before
#   cx_5u         Cx at 5 um
#   cx_6u5        Cx at 6.5 um
#   s1_10u        S1 at 10 um
#   nsf_320u      the nSF at 320 um
#   nsf_320u_cx_5u  the nSF at 320 um and Cx at 5 um
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${J:-2}
all="as_drawn before nsf240_only no_s1b gd_2u x_adjacent cx_5u cx_6u5 s1_10u nsf_320u nsf_320u_cx_5u"
variants=${*:-$all}
figures='(sfdr_dbc|track_hd3_dbc|hold_term_dbc|hold_term_deg|cancel_db|hold_change_mv)=[-0-9.e+]+'

# ---- edits ------------------------------------------------------------------
# sub FILE OLD NEW: one literal replacement that must match
sub() {
  python3 - "$@" <<'EOF'
import sys
path, old, new = sys.argv[1:4]
text = open(path).read()
if old not in text:
    sys.exit(f"cancel_attempts: {old!r} is not in {path}")
open(path, "w").write(text.replace(old, new))
EOF
}

# the nSF from 240 um: W (um), fingers; the bench's probe copy follows
nsf_width() {
  sub cells/sfcore.sp "w=240u  l=0.5u   ng=24" "w=${1}u  l=0.5u   ng=$2"
  sub layout/sfcore.py '"sf":  ("nmos", 240, 0.50, 24, 2)' "\"sf\":  (\"nmos\", $1, 0.50, $2, 2)"
  sub benches/sfdr.sp "w=240u l=0.5u ng=24" "w=${1}u l=0.5u ng=$2"
}

edit() {
  case $1 in
    as_drawn) ;;
    before)
      git -C "$root" show e2548d1:cells/sfcore.sp > cells/sfcore.sp
      git -C "$root" show e2548d1:layout/sfcore.py > layout/sfcore.py
      sed -i -E 's/^(XMrsf .*)w=240u l=0.5u ng=24/\1w=160u l=0.5u ng=16/' benches/sfdr.sp ;;
    nsf240_only)
      git -C "$root" show e2548d1:cells/sfcore.sp > cells/sfcore.sp
      git -C "$root" show e2548d1:layout/sfcore.py > layout/sfcore.py
      sub cells/sfcore.sp "w=160u  l=0.5u   ng=16" "w=240u  l=0.5u   ng=24"
      sub layout/sfcore.py '"sf":  ("nmos", 160, 0.50, 16, 2)' '"sf":  ("nmos", 240, 0.50, 24, 2)' ;;
    no_s1b)
      sed -i '/^XMs1b[pn] /d' cells/sfcore.sp
      sed -i '/^nmos_row.mos("s1b"/d' layout/sfcore.py ;;
    gd_2u)
      sub cells/sfcore.sp "w=1.2u  l=0.13u  ng=1" "w=2u    l=0.13u  ng=1"
      sub layout/sfcore.py '"gd":  ("nmos", 1.2, 0.13,  1, 1)' '"gd":  ("nmos",   2, 0.13,  1, 1)' ;;
    x_adjacent)
      sub layout/sfcore.py '["xp", "vss", "xn"]' '["vss", "xp", "xn"]'
      sub layout/sfcore.py '["xp", "vss", "xn", "vss", "outp", "vss", "outn"]' '["xp", "xn", "vss", "outp", "vss", "outn", "vss"]' ;;
    cx_5u | cx_6u5)
      local w=5
      [ "$1" = cx_6u5 ] && w=6.5
      sub cells/sfcore.sp "w=5.75u l=1u" "w=${w}u l=1u"
      sub layout/sfcore.py '"cx":  ("pmos", 5.75, 1.00,  1, 1)' "\"cx\":  (\"pmos\", $w, 1.00,  1, 1)" ;;
    s1_10u)
      sed -i -E 's/^(XMs1[pn] +vg[pn] +hold .*)w=8u    l=0.13u  ng=2/\1w=10u   l=0.13u  ng=2/' cells/sfcore.sp
      grep -q '^XMs1p .*w=10u' cells/sfcore.sp || { echo "cancel_attempts: the S1 edit failed" >&2; return 1; }
      sub layout/sfcore.py '"s1":  ("nmos",   8, 0.13,  2, 2)' '"s1":  ("nmos",  10, 0.13,  2, 2)' ;;
    nsf_320u) nsf_width 320 32 ;;
    nsf_320u_cx_5u)
      nsf_width 320 32
      sub cells/sfcore.sp "w=5.75u l=1u" "w=5u l=1u"
      sub layout/sfcore.py '"cx":  ("pmos", 5.75, 1.00,  1, 1)' '"cx":  ("pmos", 5, 1.00,  1, 1)' ;;
    *) echo "cancel_attempts: no variant $1" >&2; return 1 ;;
  esac
}

# ---- one copy, four corners -------------------------------------------------
run() {
  local v=$1 dir="$root/build/cancel_attempts/$1"
  rm -rf "$dir"; mkdir -p "$dir/build"
  cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$root/layout" "$dir/"
  ln -s "$root/build/venv" "$dir/build/venv"
  ln -s "$root/build/rtl" "$dir/build/rtl"
  cd "$dir"
  edit "$v"
  if [ "$v" != as_drawn ] && cmp -s "$root/cells/sfcore.sp" cells/sfcore.sp && cmp -s "$root/layout/sfcore.py" layout/sfcore.py; then
    echo "cancel_attempts: $v changed nothing" >&2; return 1
  fi
  # the kit's PCell code writes a fixed file under /tmp: one layout at a time
  { flock "$root/build/cancel_attempts/.layout" "$root/build/venv/bin/python3" layout/sfcore.py \
      && flock "$root/build/cancel_attempts/.layout" "$root/build/venv/bin/python3" layout/clkgen.py; } > layout.log 2>&1 \
    || { echo "cancel_attempts: $v layout failed (build/cancel_attempts/$v/layout.log)" >&2; return 1; }
  signoff run signoff/sfcore.toml --only drc,lvs > sfcore.log 2>&1 || true
  grep -q '^PASS  lvs' sfcore.log || { echo "cancel_attempts: $v fails LVS (build/cancel_attempts/$v/sfcore.log)" >&2; return 1; }
  signoff sim signoff/minthold.toml sfdr --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/sim > sim.log 2>&1 || true
  for c in tt ss_cold ss_hot ff_hot; do
    line=$(grep -E "^sfdr $c: " sim.log || true)
    [ -n "$line" ] || { echo "cancel_attempts: $v printed no figures at $c (build/cancel_attempts/$v/sim.log)" >&2; return 1; }
    echo "$v $c: $(echo "$line" | grep -oE "$figures" | tr '\n' ' ')"
  done
}

export -f run edit sub nsf_width
export root figures
mkdir -p "$root/build/cancel_attempts"
printf '%s\n' $variants | xargs -P "$jobs" -I{} bash -c 'run {}' | tee "$root/build/cancel_attempts/figures.txt"
