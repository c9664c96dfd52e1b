#!/usr/bin/env python3
# ==============================================================================
# sweeps.py  SFDR against amplitude and frequency, model and transistors
# ==============================================================================
# Generated PNGs in docs/ from the runs of make sweeps (not CI): the model of
# each corner from build/model_corners, transistor points from the sfdr bench
# runs under build/sweeps/.
import glob
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from minthold import volterra  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLORS = {"tt": "C0", "ss_cold": "C2", "ss_hot": "C3", "ff_hot": "C1"}
FS = 250e6
AIN = 0.1                   # V per side, 400 mVpp differential
FIN = 31 / 64 * FS
LIMIT = 62.0                # dBc, row sfdr


def figure(log, name):
    m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    return float(m.group(1)) if m else None


def models():
    out = {}
    for corner in CORNERS:
        folder = ROOT / "build/model_corners/spec/model" / corner
        if not (folder / "model.json").is_file():
            sys.exit(f"sweeps: no model at {corner} ({folder}); run make model_corners")
        log = (folder / "command.log").read_text()
        out[corner] = (volterra.load(folder / "model.json"), figure(log, "transistor_sfdr_dbc"))
    return out


def points():
    """Transistor points: (corner, parameter, value, sfdr_dbc) from each sfdr run's post script."""
    found = []
    for post in sorted(glob.glob(str(ROOT / "build/sweeps/*/spec/sfdr/*/post.log"))):
        m = re.match(r"^(tt|ss_cold|ss_hot|ff_hot)_(ain|fin)_(.+)$", Path(post).parent.name)
        sfdr = figure(Path(post).read_text(), "sfdr_dbc")
        if m and sfdr is not None:
            found.append((m.group(1), m.group(2), float(m.group(3)), sfdr))
        else:
            print(f"sweeps: no figure in {post}")
    return found


def main():
    mods = models()
    pts = points()
    amplitude = np.linspace(0.0125, 0.15, 60)           # 50 to 600 mVpp
    frequency = np.linspace(10e6, 250e6, 97)

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, (m, nominal) in mods.items():
        ax.plot(4e3 * amplitude, volterra.sfdr_dbc(m, amplitude, FIN), color=COLORS[corner], label=f"{corner} model")
        xs = [4e3 * AIN] + [4e3 * v for c, p, v, _ in pts if c == corner and p == "ain"]
        ys = [nominal] + [s for c, p, v, s in pts if c == corner and p == "ain"]
        ax.plot(xs, ys, "o", color=COLORS[corner], mfc="none")
    ax.axhline(LIMIT, color="k", lw=0.8, ls="--")
    ax.set_xlabel("input (mVpp differential), fin = 121.09 MHz")
    ax.set_ylabel("SFDR (dBc)")
    ax.set_title("held samples, 250 MS/s: model (lines), transistors (circles), row sfdr (dashed)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/sfdr_vs_amplitude.png")

    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, (m, nominal) in mods.items():
        ax.plot(frequency / 1e6, volterra.sfdr_dbc(m, AIN, frequency), color=COLORS[corner], label=f"{corner} model")
        xs = [FIN / 1e6] + [v / 1e6 for c, p, v, _ in pts if c == corner and p == "fin"]
        ys = [nominal] + [s for c, p, v, s in pts if c == corner and p == "fin"]
        ax.plot(xs, ys, "o", color=COLORS[corner], mfc="none")
    ax.axhline(LIMIT, color="k", lw=0.8, ls="--")
    ax.set_xlabel("input frequency (MHz), 400 mVpp differential")
    ax.set_ylabel("SFDR (dBc)")
    ax.set_title("held samples, 250 MS/s: model (lines), transistors (circles), row sfdr (dashed)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "docs/sfdr_vs_frequency.png")

    print("sweeps: transistor points (corner, parameter, value, sfdr_dbc):")
    for corner, (m, nominal) in mods.items():
        print(f"  {corner} nominal 400 mVpp 121.09 MHz {nominal:.2f} dBc, model {float(volterra.sfdr_dbc(m, AIN, FIN)):.2f} dBc")
    for c, p, v, s in pts:
        model = mods[c][0]
        a, f = (v, FIN) if p == "ain" else (AIN, v)
        print(f"  {c} {p} {v:g}: {s:.2f} dBc, model {float(volterra.sfdr_dbc(model, a, f)):.2f} dBc")


if __name__ == "__main__":
    main()
