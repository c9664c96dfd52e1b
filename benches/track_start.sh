#!/usr/bin/env bash
# ============================================================================
# track_start.sh  Track-start bias figures, as drawn and before the fix
# ============================================================================
# Runs benches/track_start.sp at ss_cold and ss_hot on the project and on a
# copy of commit 3d90c18 (vbp cancelled through a two-inverter copy of pcut,
# pcd; no charge unit for the nCS gate line) under build/track_start/.
# The copy's deck also prints pcd_lag_ps, pcd's 50 % rise behind pcut's.
# Runs on the schematic core (--schematic): the copies edit the cells, and the
# drawn core would not follow them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
before="$root/build/track_start/3d90c18"
rm -rf "$before"; mkdir -p "$before"
git -C "$root" archive 3d90c18 cells benches minthold signoff | tar -x -C "$before"
cp "$root/benches/track_start.sp" "$before/benches/"
cp "$root/signoff/minthold.toml" "$before/signoff/"

# pcd lag, in the copy only (pcd is gone from the project)
sed -i 's/^save x1.vbp /save vdd x1.pcut x1.xpf.pcd x1.vbp /' "$before/benches/track_start.sp"
sed -i '/^echo "i_leg_ua/a \
let vh = 0.5 * v(vdd)[0]\
meas tran tpc when v(x1.pcut)=vh rise=11\
meas tran tpd when v(x1.xpf.pcd)=vh rise=11\
let pcd_lag_ps = 1e12 * (tpd - tpc)\
echo "pcd_lag_ps = $\&pcd_lag_ps"' "$before/benches/track_start.sp"
grep -q pcd_lag_ps "$before/benches/track_start.sp" || { echo "track_start: the pcd edit failed" >&2; exit 1; }

for corner in ss_cold ss_hot; do
  for tree in "$root" "$before"; do
    name=$([ "$tree" = "$root" ] && echo "as drawn" || echo "3d90c18")
    out=$(cd "$tree" && signoff sim signoff/minthold.toml track_start --schematic --corner "$corner" --samples 0 2>&1 | grep -E "^track_start $corner: [a-z_0-9]+=" || true)
    [ -n "$out" ] || { echo "track_start: the $name run at $corner printed no figures" >&2; exit 1; }
    echo "$name $corner: $(echo "$out" | grep -oE '(vbp_hold_mv|vbp_rise_mv|vbp_dip_mv|t_pcs90_ps|vbn_dip_mv|t_vbn1mv_ps|gl_short_mv|i_leg_ua|pcd_lag_ps)=[-0-9.]+' | tr '\n' ' ')"
  done
done
