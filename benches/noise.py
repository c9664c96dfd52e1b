#!/usr/bin/env python3
# ============================================================================
# noise.py  Track-mode noise plus 2kT/C, an upper bound
# ============================================================================
# Command bench. The follower's own noise counts in the track-mode integral and
# again through kT/C on the sampled node, so the figure is an upper bound;
# ngspice has no periodic noise analysis. The kT/C term is the model's
# (minthold/volterra.py) on the hold node's capacitance, measured with the core
# in hold at the corner. A second deck clocks the whole top and prints how far
# the DC track currents lie from the clocked ones. On the extracted core the
# core's devices are renumbered and count as "other".
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from minthold import fit, volterra  # noqa: E402

DECK = """* noise: track-mode .noise of bias + pfollower + sfcore, {corner}
.include {header}
.include {netlist}
{extra}Vdd vdd 0 {{vdd}}
Iref iref 0 50u
Vsp sp 0 dc {vincm} ac 1
Vsn sn 0 dc {vincm}
Rsp sp vinp 50
Rsn sn vinn 50
Vh hold 0 0
Vpc pcut 0 0
Vnc ncut 0 {{vdd}}
Xb vdd 0 iref vbp vbn vbota vpark bias
Xp vdd 0 vinp vinn vgp vgn vbp pcut pfollower
Xs vdd 0 vgp vgn outp outn vbn hold ncut sfcore
Clp outp 0 0.2p
Cln outn 0 0.2p
Cmp outp 0 20f
Cmn outn 0 20f
* copy of XMsfp on the core's nodes (the extracted core's devices are renumbered)
Ergs rgs 0 vgp 0 1
Erss rss 0 outp 0 1
XMrsf vdd rgs rss 0 sg13_lv_nmos w=240u l=0.5u ng=24
.control
op
let idn = @n.xmrsf.nsg13_lv_nmos[ids]
let idp = @n.xp.xmcsp.nsg13_lv_pmos[ids]
let vout = v(outp)
echo "i_nsf_dc = $&idn"
echo "i_pcs_dc = $&idp"
echo "v_outp_dc = $&vout"
noise v(outp,outn) vsp dec 20 1k 20g 1
setplot noise2
print all
.endc
.end
"""
CLOCKED = """* noise: clocked track currents of the whole minthold, {corner}
.include {header}
.include {netlist}
{extra}.include {top}
.param tclk=4n
Vdd vdd 0 {{vdd}}
Vsp sp 0 {vincm}
Vsn sn 0 {vincm}
Rsp sp vinp 50
Rsn sn vinn 50
Vck ck 0 pulse(0 {{vdd}} 1n 100p 100p {{tclk/2-100p}} {{tclk}})
Rck ck clk 50
Iref iref 0 50u
Vst stretch 0 0
Vts tsel 0 0
Vte tbuf_en 0 0
Clp outp 0 0.2p
Cln outn 0 0.2p
Ctp testp 0 5p
Ctn testn 0 5p
X1 vdd 0 vinp vinn outp outn clk iref stretch tsel tbuf_en testp testn minthold
Ergs rgs 0 x1.vgp 0 1
Erss rss 0 outp 0 1
XMrsf vdd rgs rss 0 sg13_lv_nmos w=240u l=0.5u ng=24
.control
save @n.xmrsf.nsg13_lv_nmos[ids] @n.x1.xpf.xmcsp.nsg13_lv_pmos[ids]
tran 5p 21.05n 0 10p
let insf = @n.xmrsf.nsg13_lv_nmos[ids]
let ipcs = abs(@n.x1.xpf.xmcsp.nsg13_lv_pmos[ids])
meas tran i_nsf_clk avg insf from=20.45n to=21.05n
meas tran i_pcs_clk avg ipcs from=20.45n to=21.05n
.endc
.end
"""
# device groups for the share table: (name, pattern on the ngspice noise source name)
GROUPS = [("share_nsf_pct", r"\.xs\.xmsf[pn]\."), ("share_ncs_pct", r"\.xs\.xmc[st][pn]\.|\.xs\.xmg[sd]\."),
          ("share_psf_pct", r"\.xp\.xmsf[pn]\."), ("share_pcs_pct", r"\.xp\.xm(cs|sw)[pn]\."),
          ("share_rsource_pct", r"^onoise_total_rs[pn]_"), ("share_bias_pct", r"\.xb\.")]


HOLD_LOADS = """Clp outp 0 0.2p
Cln outn 0 0.2p
Cmp outp 0 20f
Cmn outn 0 20f"""


def fail(msg):
    print(f"noise: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    d = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not (d and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temp = float(os.environ["SIGNOFF_TEMP"])
    vincm = 0.26
    # the bench's configuration names sfcore as its cell; bias and pfollower, when the netlist
    # lacks them, come from their schematics in cells/
    text = open(netlist).read().lower()
    extra = "".join(f".include {os.path.abspath(os.path.join('cells', c + '.sp'))}\n"
                    for c in ("bias", "pfollower") if f".subckt {c} " not in text)
    deck = os.path.join(d, "noise.sp")
    with open(deck, "w") as f:
        f.write(DECK.format(corner=corner, header=header, netlist=netlist, vincm=vincm, extra=extra))
    p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "noise.log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        fail(f"ngspice failed (exit {p.returncode}); see {d}/noise.log")
    # clocked track currents: the whole top, every cell from cells/ unless the netlist has it
    extra_top = "".join(f".include {os.path.abspath(os.path.join('cells', c + '.sp'))}\n"
                        for c in ("bias", "pfollower", "clkgen", "amux", "ota") if f".subckt {c} " not in text)
    deck2 = os.path.join(d, "noise_clocked.sp")
    with open(deck2, "w") as f:
        f.write(CLOCKED.format(corner=corner, header=header, netlist=netlist, vincm=vincm, extra=extra_top,
                               top=os.path.abspath(os.path.join("cells", "minthold.sp"))))
    p2 = subprocess.run(["ngspice", "-b", deck2], cwd=d, capture_output=True, text=True)
    log2 = p2.stdout + p2.stderr
    with open(os.path.join(d, "noise_clocked.log"), "w") as f:
        f.write(log2)
    if p2.returncode != 0 or re.search(r"^\s*Error", log2, re.M):
        fail(f"ngspice failed on the clocked deck (exit {p2.returncode}); see {d}/noise_clocked.log")
    cur = {}
    for m in re.finditer(r"^\s*(i_(?:nsf|pcs)_(?:dc|clk))\s*=\s*([-+0-9.eE]+)", log + "\n" + log2, re.M):
        cur[m.group(1).lower()] = abs(float(m.group(2)))
    if len(cur) != 4 or min(cur.values()) <= 0:
        fail(f"track currents missing: {sorted(cur)}")
    vals = {}
    for m in re.finditer(r"^(onoise_total\S*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    if "onoise_total" not in vals:
        fail("onoise_total missing from the ngspice output")
    vn_track = vals["onoise_total"]          # V rms, integrated 1 kHz .. 20 GHz
    if not (math.isfinite(vn_track) and vn_track > 0):
        fail(f"track-mode noise not positive and finite: {vn_track}")
    # per-source powers from the leaf contributions (V rms each): the OSDI devices' own
    # "total" entries do not add up, so sum the squares of their parts
    leaf = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|"
                      r"rsource|rwell|1overf|thermal)$")
    dev = {k: v * v for k, v in vals.items() if leaf.search(k)}
    p_dev = sum(dev.values())
    if p_dev <= 0:
        fail("no per-device noise found")
    if abs(p_dev - vn_track ** 2) > 0.05 * vn_track ** 2:
        fail(f"the parts ({math.sqrt(p_dev):.4g} V) do not add up to onoise_total ({vn_track:.4g} V)")
    # C per side: the hold node with the core in hold, at its track level, this bench's loads
    m = re.search(r"^\s*v_outp_dc\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        fail("v_outp_dc missing from the ngspice output")
    deck3 = os.path.join(d, "noise_hold.sp")
    with open(deck3, "w") as f:
        f.write(fit.hold_node_deck(header, netlist, [], float(m.group(1)), HOLD_LOADS, corner))
    try:
        fit.run_ngspice(deck3, os.path.join(d, "noise_hold.log"))
        c_node = fit.read_sweep_row(os.path.join(d, "hold_node.txt"), ["c_hold"])[0]
    except fit.SweepError as e:
        fail(str(e))
    if not c_node > 0:
        fail(f"hold node capacitance not positive: {c_node}")
    v2_ktc = volterra.ktc_noise_v2(c_node, temp)   # both hold nodes, differential
    total = 1e-6 * volterra.noise_uv(vn_track ** 2, c_node, temp)
    print("# noise: upper-bound estimate, track-mode .noise plus 2kT/C; it counts the follower's "
          "sampled noise twice (R2)")
    out = {"noise_uv": total * 1e6, "track_noise_uv": vn_track * 1e6, "ktc_noise_uv": math.sqrt(v2_ktc) * 1e6,
           "c_node_ff": c_node * 1e15,
           "dc_over_clk_nsf_pct": 100 * (cur["i_nsf_dc"] / cur["i_nsf_clk"] - 1),
           "dc_over_clk_pcs_pct": 100 * (cur["i_pcs_dc"] / cur["i_pcs_clk"] - 1)}
    p_tot = vn_track ** 2 + v2_ktc
    for name, pat in GROUPS:
        pw = sum(v for k, v in dev.items() if re.search(pat, k))
        out[name] = 100 * pw / p_tot
    out["share_ktc_pct"] = 100 * v2_ktc / p_tot
    out["share_other_pct"] = 100 * max(vn_track ** 2 - sum(
        sum(v for k, v in dev.items() if re.search(pat, k)) for _, pat in GROUPS), 0.0) / p_tot
    for k, v in out.items():
        if not math.isfinite(v):
            fail(f"{k} is not finite")
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
