#!/usr/bin/env bash
# ==============================================================================
# run.sh  seq through the kit's stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
platform="${FLOW_HOME:-}/platforms/ihp-sg13g2"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$platform" ] \
    || { echo "flow/run.sh: no OpenROAD flow with ihp-sg13g2 under FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
for tool in openroad yosys; do
    command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not installed" >&2; exit 1; }
done
out="$(realpath -m "${SIGNOFF_DIR:-build/flow}")"
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"

# ---- tracks and layer adjustment -------------------------------------------------
# The platform's tracks miss the cells' grid: Metal1 to Metal5 get 0.48 um in x
# and 0.42 um in y, and global routing a lighter layer adjustment.
cat > "$work/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
cat > "$work/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# ---- stock flow ------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow/run.sh: the flow stopped; log in $out/flow.log" >&2
    exit 1
fi
results="$work/results/ihp-sg13g2/seq/base"
logs="$work/logs/ihp-sg13g2/seq/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "flow/run.sh: $file is missing" >&2; exit 1; }
done

# ---- routing violations ------------------------------------------------------------
# shorts and spacing left by the detailed router, and nets still breaking the antenna rule
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"]))
' "$logs/5_2_route.json") || { echo "flow/run.sh: no violation counts in 5_2_route.json" >&2; exit 1; }

# ---- slack at the slow and fast corners, derated, on the routed and extracted block --
cat > "$work/sta.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints
puts "check_setup end"
foreach corner {slow fast} {
    foreach {check kind} {max setup min hold} {
        set slack [sta::worst_slack_scene [sta::find_scene \$corner] \$check]
        puts "slack \$corner \$kind [format %.4f [expr {\$slack * 1e9}]]"
    }
    report_checks -scenes \$corner -path_delay max -to [get_ports stretch] -format end
}
report_checks -scenes slow -path_delay max -digits 3
report_checks -scenes fast -path_delay min -digits 3
EOF
if ! openroad -exit -no_init "$work/sta.tcl" > "$out/sta.log" 2>&1; then
    cat "$out/sta.log" >&2
    echo "flow/run.sh: OpenSTA stopped" >&2
    exit 1
fi
cat "$out/sta.log"

# ---- figures ---------------------------------------------------------------------
python3 - "$out/sta.log" "$violations" <<'EOF'
import re, sys
text = open(sys.argv[1]).read()
setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
slack = {}
for corner, kind, value in re.findall(r"^slack (slow|fast) (setup|hold) (-?[0-9.]+)$", text, re.M):
    slack[(corner, kind)] = float(value)
if setup is None or len(slack) != 4:
    sys.exit("flow/run.sh: the timing report is incomplete")
if setup.group(1).strip():
    sys.exit("flow/run.sh: check_setup found unconstrained or unclocked points")
print(f"route_violations = {int(sys.argv[2])}")
print(f"setup_slack_ns = {min(slack[(c, 'setup')] for c in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slack[(c, 'hold')] for c in ('slow', 'fast')):.4f}")
EOF
