#!/usr/bin/env bash
# ============================================================================
# h1_gate_switch.sh  Clocked rows against the round-2 nCS gate switch
# ============================================================================
# The sfdr and bwclk benches at ss_cold on a copy of the project under
# build/h1_gate_switch/ whose nCS gate switch (XMgs, XMgsp in cells/sfcore.sp)
# is set back to the round-2 4 um pair. The product's files are not changed.
# Prints the clocked figures and the verdicts of the rows that judge them.
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them.
set -euo pipefail
corner=${1:-ss_cold}
root=$(cd "$(dirname "$0")/.." && pwd)
dir="$root/build/h1_gate_switch"
rm -rf "$dir"; mkdir -p "$dir"
cp -r "$root/cells" "$root/benches" "$root/minthold" "$root/signoff" "$dir/"

# round-2 gate switch: 4 um a half, one finger
sed -i -E 's/^(XMgs  *vbn  *nt  *gl  *vss  *sg13_lv_nmos  *)w=[0-9.]+u( *l=0.13u *)ng=[0-9]+/\1w=4u\2ng=1/' "$dir/cells/sfcore.sp"
sed -i -E 's/^(XMgsp  *gl  *nb  *vbn  *vdd  *sg13_lv_pmos  *)w=[0-9.]+u( *l=0.13u *)ng=[0-9]+/\1w=4u\2ng=1/' "$dir/cells/sfcore.sp"
if [ "$(grep -cE '^XMgsp? .* w=4u ' "$dir/cells/sfcore.sp")" != 2 ]; then
  echo "h1_gate_switch: the edit did not set both halves to 4 um" >&2; exit 1
fi

for bench in sfdr bwclk; do
  log=$(cd "$dir" && signoff sim signoff/minthold.toml $bench --schematic --corner "$corner" --samples 0 2>&1 || true)
  out=$(echo "$log" | grep -E "^$bench $corner: [a-z_0-9]+=" || true)
  [ -n "$out" ] || { echo "h1_gate_switch: the $bench run printed no figures" >&2; exit 1; }
  echo "$bench $corner, 4 um gate switch: $(echo "$out" | grep -oE '(i_nsf_track_ua|i_pcs_track_ua|resp_1ghz_db|gain_117mhz_db)=[-0-9.]+' | tr '\n' ' ')"
  echo "$log" | grep -E '^row (track_current|bandwidth_clocked)' || true
done
