#!/usr/bin/env python3
# ==============================================================================
# tables.py  gm/ID and inverter-delay tables in ngspice
# ==============================================================================
# Tables go to build/sizing/ (MOS per um of width, one row a bias point);
# summary.txt is the one the block files quote. One ngspice thread a run.
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# corner name: (MOS section, supply, temperature)
CORNERS = {"tt": ("mos_tt", 1.20, 27), "ss_cold": ("mos_ss", 1.14, -20),
           "ss_hot": ("mos_ss", 1.14, 85), "ff_hot": ("mos_ff", 1.26, 85)}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
W_UM = 10.0
PARAMS = ["ids", "gm", "gmb", "gds", "vdss", "vth", "cgs", "cgd", "cgg"]


def mos_deck(kind, corner, l_um, vds, vsb):
    sec, _, temp = CORNERS[corner]
    dev = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    sign = 1 if kind == "nmos" else -1
    inst = "n.xm.nsg13_lv_nmos" if kind == "nmos" else "n.xm.nsg13_lv_pmos"
    saves = " ".join(f"@{inst}[{p}]" for p in PARAMS)
    cols = " ".join(f"@{inst}[{p}]" for p in PARAMS)
    return f"""* {kind} gm/ID sweep, {corner}, L = {l_um} um, Vds = {vds}, Vsb = {vsb}
.lib cornerMOSlv.lib {sec}
.temp {temp}
Vg g 0 0
Vd d 0 {sign * vds}
Vb b 0 {-sign * vsb}
Xm d g 0 b {dev} w={W_UM}u l={l_um}u ng=2
.control
save g {saves}
dc Vg 0 {sign * 1.2} {sign * 0.01}
wrdata sweep.txt v(g) {cols}
.endc
.end
"""


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=300)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    if "Error" in r.stdout + r.stderr:
        raise RuntimeError(f"ngspice reported an error in {folder}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return folder


def mos_table(kind, corner):
    rows = []
    jobs = []
    for l_um in LENGTHS_UM:
        for vds, vsb in [(0.3, 0.0), (0.3, 0.3), (0.6, 0.0)]:
            tag = f"{kind}_{corner}_L{l_um}_vds{vds}_vsb{vsb}"
            jobs.append((l_um, vds, vsb, OUT / "runs" / tag, mos_deck(kind, corner, l_um, vds, vsb)))
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        list(ex.map(lambda j: run_deck(j[3], j[4]), jobs))
    for l_um, vds, vsb, folder, _ in jobs:
        data = np.loadtxt(folder / "sweep.txt")
        # wrdata writes (x, y) pairs per vector; the y columns are the odd ones
        vg = np.abs(data[:, 1])
        vals = {p: np.abs(data[:, 2 * i + 3]) for i, p in enumerate(PARAMS)}
        ids = vals["ids"]
        ok = ids > 1e-9 * W_UM
        gm_id = vals["gm"][ok] / ids[ok]
        ft = vals["gm"][ok] / (2 * np.pi * np.maximum(vals["cgg"][ok], 1e-18)) / 1e9
        for k, i in enumerate(np.flatnonzero(ok)):
            rows.append((l_um, vsb, vg[i], vds, ids[i] / W_UM, gm_id[k], ft[k], vals["vdss"][i],
                         vals["vth"][i], vals["gds"][i] / W_UM, vals["cgs"][i] / W_UM * 1e15,
                         vals["cgd"][i] / W_UM * 1e15, vals["gm"][i] / max(vals["gds"][i], 1e-12)))
    path = OUT / f"{kind}_{corner}.csv"
    hdr = "l_um,vsb,vgs,vds,id_a_per_um,gm_id,ft_ghz,vdsat,vth,gds_a_v_per_um,cgs_ff_per_um,cgd_ff_per_um,gm_gds"
    np.savetxt(path, np.array(rows), delimiter=",", header=hdr, comments="", fmt="%.6g")
    return path


def inverter_deck(corner, fanout):
    sec, vdd, temp = CORNERS[corner]
    return f"""* inverter delay, {corner}, fan-out {fanout}; Wn 1 um, Wp 2 um, L 0.13 um
.lib cornerMOSlv.lib {sec}
.temp {temp}
.subckt inv a y vdd
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn y a 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.2n 100p 100p 1n 2n)
X0 in a vdd inv
X1 a y vdd inv
X2 y z vdd inv m={fanout}
.control
tran 1p 2.4n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1
echo "$&tphl $&tplh" > delay.txt
.endc
.end
"""


def inverter_table(corner):
    fanouts = [1, 2, 4, 8]
    jobs = [(f, OUT / "runs" / f"inv_{corner}_fo{f}", inverter_deck(corner, f)) for f in fanouts]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        list(ex.map(lambda j: run_deck(j[1], j[2]), jobs))
    rows = []
    for f, folder, _ in jobs:
        t = (folder / "delay.txt").read_text().split()
        if len(t) != 2:
            raise RuntimeError(f"inverter delay not measured in {folder}")
        rows.append((f, float(t[0]) * 1e12, float(t[1]) * 1e12))
    path = OUT / f"inverter_{corner}.csv"
    np.savetxt(path, np.array(rows), delimiter=",", header="fanout,tphl_ps,tplh_ps", comments="", fmt="%.4g")
    return path


def summary():
    """The few numbers the block files quote: per length, at gm/ID = 6, 10, 14."""
    lines = ["# sizing summary, made by sizing/tables.py (Vds = 0.3 V unless said)"]
    for kind in ("nmos", "pmos"):
        for corner in CORNERS:
            t = np.genfromtxt(OUT / f"{kind}_{corner}.csv", delimiter=",", names=True)
            for vsb in (0.0, 0.3):
                lines.append(f"## {kind} {corner} vsb={vsb}")
                lines.append("l_um gm_id  vgs    id_uA/um ft_GHz vdsat  vth    gm/gds cgs_fF/um")
                for l_um in LENGTHS_UM:
                    s = t[(t["l_um"] == l_um) & (t["vds"] == 0.3) & (t["vsb"] == vsb)]
                    s = s[np.argsort(s["gm_id"])]
                    for g in (6, 10, 14):
                        r = {n: np.interp(g, s["gm_id"], s[n]) for n in s.dtype.names}
                        lines.append(f"{l_um:<4} {g:<5} {r['vgs']:.3f}  {r['id_a_per_um'] * 1e6:8.2f} "
                                     f"{r['ft_ghz']:6.1f} {r['vdsat']:.3f}  {r['vth']:.3f}  {r['gm_gds']:6.1f} "
                                     f"{r['cgs_ff_per_um']:.3f}")
    for corner in CORNERS:
        t = np.genfromtxt(OUT / f"inverter_{corner}.csv", delimiter=",", names=True)
        lines.append(f"## inverter {corner} (Wn 1 um, Wp 2 um, L 0.13 um): fanout tphl_ps tplh_ps")
        for r in t:
            lines.append(f"{int(r['fanout'])} {r['tphl_ps']:.1f} {r['tplh_ps']:.1f}")
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")


def main():
    if not (KIT / ".spiceinit").exists():
        sys.exit(f"tables: the kit's ngspice set-up is missing under PDK_ROOT={PDK_ROOT!r}")
    OUT.mkdir(parents=True, exist_ok=True)
    for kind in ("nmos", "pmos"):
        for corner in CORNERS:
            print("wrote", mos_table(kind, corner).relative_to(ROOT))
    for corner in CORNERS:
        print("wrote", inverter_table(corner).relative_to(ROOT))
    summary()
    print("wrote build/sizing/summary.txt")


if __name__ == "__main__":
    main()
