#!/usr/bin/env python3
# ==============================================================================
# plots.py  README and datasheet plots from recorded runs
# ==============================================================================
# Generated PNGs in docs/: rerun after the runs they read (make plots, not CI).
import glob
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from minthold.spectrum import analyze_held, one_sided_power, read_record  # noqa: E402


def spectrum():
    found = sorted(glob.glob(str(ROOT / "build/signoff/minthold*/spec/sfdr/tt/held.txt")))
    if not found:
        sys.exit("plots: no sfdr record at tt; run make sfdr first")
    rec = read_record(found[-1], 4)
    r = analyze_held(rec[:, 0], rec[:, 1], 31, n_expected=64, amplitude_in=0.2)
    p = one_sided_power(rec[:, 1])
    db = 10 * np.log10(np.maximum(p / p[31], 1e-16))
    f = np.arange(len(p)) * 250.0 / 64
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.stem(f[1:], db[1:], basefmt=" ", bottom=-130)
    ax.set_ylim(-130, 5)
    ax.set_xlabel("frequency (MHz), fs = 250 MS/s")
    ax.set_ylabel("dBc")
    ax.set_title(f"held samples, 400 mVpp at 121.09 MHz, tt: SFDR {r['sfdr_dbc']:.1f} dBc, "
                 f"SINAD {r['sinad_db']:.1f} dB", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/spectrum_tt.png")


def gmid():
    t = np.genfromtxt(ROOT / "build/sizing/nmos_tt.csv", delimiter=",", names=True)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)
    for l_um in (0.13, 0.3, 0.5, 1.0):
        s = t[(t["l_um"] == l_um) & (t["vds"] == 0.3) & (t["vsb"] == 0)]
        s = s[(s["gm_id"] > 3) & (s["gm_id"] < 26)]
        a1.semilogy(s["gm_id"], s["id_a_per_um"] * 1e6, label=f"L {l_um} um")
        a2.semilogy(s["gm_id"], s["ft_ghz"], label=f"L {l_um} um")
    a1.set_xlabel("gm/ID (1/V)")
    a1.set_ylabel("ID/W (uA/um)")
    a2.set_xlabel("gm/ID (1/V)")
    a2.set_ylabel("fT (GHz)")
    for a in (a1, a2):
        a.grid(alpha=0.3, which="both")
        a.legend(fontsize=7)
    fig.suptitle("sg13_lv_nmos, tt, Vds 0.3 V; fT = gm / (2 pi Cgg), the model's Cgg (sizing/tables.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/gmid.png")


if __name__ == "__main__":
    spectrum()
    gmid()
