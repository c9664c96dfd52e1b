#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet and README plots from recorded runs
# ==============================================================================
# Generated PNGs in docs/: rerun after the runs they read (make datasheet_runs
# plots, not CI). Each PNG names this script in its metadata.
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from minthold.spectrum import (  # noqa: E402
    analyze_held, harmonic_bin, one_sided_power, read_record, sidebands, tone_amplitude)

RUNS = ROOT / "build/datasheet"
FS_MHZ = 250.0
PSRR_SAMPLES = 10     # the psrr row's samples, as CI draws them
CORNER_COLOURS = {"tt": "C0", "ss_cold": "C2", "ss_hot": "C3", "ff_hot": "C1"}
METADATA = {"Software": "docs/plots.py (make plots)"}


class MissingRun(RuntimeError):
    pass


# ---- run folders ---------------------------------------------------------------
def run_folder(bench, corner):
    folder = RUNS / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise MissingRun(f"no {bench} run at {corner} in {folder}; run make datasheet_runs first")
    return folder


def run_file(bench, corner, name):
    path = run_folder(bench, corner) / name
    if not path.is_file():
        raise MissingRun(f"{path} is missing: the {bench} run at {corner} did not finish")
    return path


def printed(folder, name):
    # the last "name = number" line of a run's log
    text = (folder / "run.log").read_text(errors="replace")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise MissingRun(f"{folder}/run.log prints no {name}")
    return float(found[-1])


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / name, metadata=METADATA)
    plt.close(fig)


# ---- held-sample spectrum --------------------------------------------------------
def spectrum(corner):
    n, cycles = 64, 31
    rec = read_record(run_file("sfdr", corner, "held.txt"), 5)
    r = analyze_held(rec[:, 0], rec[:, 1], cycles, n_expected=n, amplitude_in=0.2)
    p = one_sided_power(rec[:, 1])
    db = 10 * np.log10(np.maximum(p / p[cycles], 1e-16))
    f = np.arange(len(p)) * FS_MHZ / n

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.stem(f[1:], db[1:], basefmt=" ", bottom=-130)
    marks = {"HD2": harmonic_bin(2, cycles, n), "HD3": harmonic_bin(3, cycles, n)}
    if r["spur_bin"] not in marks.values():
        marks["largest spur"] = r["spur_bin"]
    for label, b in marks.items():
        ax.annotate(f"{label}\n{db[b]:.1f}", (f[b], db[b]), textcoords="offset points",
                    xytext=(0, 8), ha="center", fontsize=7)
    ax.set_ylim(-130, 10)
    ax.set_xlabel("frequency (MHz), fs = 250 MS/s")
    ax.set_ylabel("dBc")
    ax.set_title(f"held samples, 400 mVpp at 121.09 MHz, {corner}, extracted core\n"
                 f"SFDR {r['sfdr_dbc']:.2f} dBc, SINAD {r['sinad_db']:.2f} dB, "
                 f"gain {r['gain_db']:.2f} dB", fontsize=9)
    ax.grid(alpha=0.3)
    save(fig, f"spectrum_{corner}.png")


# ---- track-mode response -----------------------------------------------------------
def track_response():
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, colour in CORNER_COLOURS.items():
        folder = run_folder("bw", corner)
        data = read_record(run_file("bw", corner, "bw_response.txt"), 2)
        f3 = printed(folder, "bw_ghz")
        ax.semilogx(data[:, 0] / 1e9, data[:, 1], color=colour, label=f"{corner}: -3 dB at {f3:.3f} GHz")
        level = np.interp(f3 * 1e9, data[:, 0], data[:, 1])
        ax.plot([f3], [level], "o", color=colour, ms=4)
    ax.axvline(1.0, color="k", lw=0.8, ls=":")
    ax.text(1.03, -11.5, "1 GHz", fontsize=7)
    ax.set_xlim(1e-2, 20)
    ax.set_ylim(-12, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("(outp - outn) / (source emf), dB")
    ax.set_title("track mode, 100 ohm source, 0.2 pF a side, extracted core", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left")
    save(fig, "track_response.png")


# ---- supply rejection, zero input, mismatch samples -----------------------------------
def psrr():
    folder = RUNS / "psrr" / "spec" / "psrr"
    samples = sorted(folder.glob("tt_sample_*/ripple.txt"), key=lambda p: int(p.parent.name.split("_")[-1]))
    if len(samples) != PSRR_SAMPLES:
        raise MissingRun(f"{len(samples)} psrr mismatch samples under {folder}, {PSRR_SAMPLES} expected; "
                         "run make datasheet_runs first")
    holds, ripple_v = 25, 0.025
    t_ns = np.arange(holds) * 4.0
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    worst = None
    for path in samples:
        rec = read_record(path, 2)
        diff = tone_amplitude(rec[:, 0], 1, n_expected=holds)
        db = 20 * math.log10(ripple_v / diff)
        if worst is None or db < worst[0]:
            worst = (db, path.parent.name.split("_")[-1], rec)
        a1.plot(t_ns, 1e6 * (rec[:, 0] - rec[:, 0].mean()), color="0.7", lw=0.8)
    db, name, rec = worst
    a1.plot(t_ns, 1e6 * (rec[:, 0] - rec[:, 0].mean()), color="C3", lw=1.5,
            label=f"worst, sample {name}: PSRR {db:.1f} dB")
    a1.set_ylabel("held diff. (uV)")
    a1.legend(fontsize=7, loc="upper right")
    a1.set_title(f"25 mV at 10 MHz on vdd, zero input, tt, {len(samples)} mismatch samples, extracted core",
                 fontsize=9)
    cm_db = 20 * math.log10(ripple_v / tone_amplitude(rec[:, 1], 1, n_expected=holds))
    a2.plot(t_ns, 1e3 * (rec[:, 1] - rec[:, 1].mean()), color="C0",
            label=f"held common mode, sample {name}: {cm_db:.1f} dB below the ripple")
    # reads 1.7 ns into holds that start 33.05 ns after the ripple's zero crossing
    a2.plot(t_ns, 25 * np.sin(2 * np.pi * (t_ns + 33.05 + 1.7) / 100.0), color="k", lw=0.8, ls="--",
            label="vdd ripple at the read")
    a2.set_ylabel("mV")
    a2.set_xlabel("time of the read from the first hold (ns), one ripple period")
    a2.legend(fontsize=7, loc="upper right")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    save(fig, "psrr.png")


# ---- ripple sidebands beside a full-scale tone --------------------------------------
def ripple_sidebands():
    n, cycles, ripple_bin = 64, 31, 3
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(10, 4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    f = np.arange(n // 2 + 1) * FS_MHZ / n
    terms = {}
    for corner, offset in (("tt", -0.4), ("ss_hot", 0.4)):
        rec = read_record(run_file("ripple", corner, "ripple.txt"), 4)
        track, late = rec[:, 0], rec[:, 1]
        p = one_sided_power(late)
        db = 10 * np.log10(np.maximum(p / p[cycles], 1e-16))
        side = max(db[cycles - ripple_bin], db[harmonic_bin(1, cycles + ripple_bin, n)])
        ax.stem(f[1:] + offset, db[1:], linefmt=CORNER_COLOURS[corner], markerfmt="o", basefmt=" ",
                bottom=-130, label=f"{corner}: sidebands at {side:.1f} dBc")
        t = sidebands(track, cycles, ripple_bin, n_expected=n)
        h = sidebands(late, cycles, ripple_bin, n_expected=n)
        terms[corner] = [t["am_dbc"], t["pm_dbc"], h["am_dbc"], h["pm_dbc"]]

    # bins 28 and 30 hold the sidebands (fin + fr folds about fs / 2), bin 29 HD3
    for b, label, dx in ((cycles - ripple_bin, "fin - fr", -14), (n - cycles - ripple_bin, "fin + fr,\nfolded", 14),
                         (harmonic_bin(3, cycles, n), "HD3", 0)):
        ax.annotate(label, (f[b], -48), xytext=(f[b] + dx / 4, -25), ha="center", fontsize=7,
                    arrowprops={"arrowstyle": "-", "lw": 0.6})
    ax.axhline(-62, color="k", lw=0.8, ls="--")
    ax.text(90.5, -60.5, "-62 dBc (ripple_sidebands row)", fontsize=7)
    ax.set_xlim(90, 127)
    ax.set_ylim(-130, 10)
    ax.set_xlabel("frequency (MHz), fs = 250 MS/s, near the tone")
    ax.set_ylabel("dBc")
    ax.set_title("held record, 400 mVpp at 121.09 MHz, 25 mV at 11.72 MHz on vdd", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")

    # gain (am) and time (pm) parts of the sidebands, track value and held value
    names = ["track\ngain", "track\ntime", "held\ngain", "held\ntime"]
    x = np.arange(len(names))
    for i, corner in enumerate(("tt", "ss_hot")):
        bx.bar(x + (i - 0.5) * 0.38, [v + 100 for v in terms[corner]], 0.38, bottom=-100,
               color=CORNER_COLOURS[corner], label=corner)
    bx.axhline(-62, color="k", lw=0.8, ls="--")
    bx.set_xticks(x, names, fontsize=8)
    bx.set_ylim(-100, -50)
    bx.set_ylabel("dBc")
    bx.set_title("each sideband split into its gain and time parts", fontsize=9)
    bx.grid(alpha=0.3, axis="y")
    bx.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    save(fig, "ripple_sidebands.png")


# ---- droop over the stretched hold --------------------------------------------------
def droop():
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in ("tt", "ss_hot", "ff_hot"):
        folder = run_folder("droop", corner)
        trace = read_record(run_file("droop", corner, "droop_trace.txt"), 3)
        t0 = printed(folder, "t0_ns")
        figure = printed(folder, "droop_mv")
        t = trace[:, 0] - t0
        first = np.interp(22.0, t, trace[:, 1])
        inside = (t > 2) & (t < 1040)
        ax.plot(t[inside], 1e3 * (trace[inside, 1] - first), color=CORNER_COLOURS[corner],
                label=f"{corner}: droop {figure:.3f} mV")
    for read, dx, align in ((22, 8, "left"), (1022, -8, "right")):
        ax.axvline(read, color="k", lw=0.8, ls=":")
        ax.text(read + dx, 2.0, f"read at\nt0 + {read} ns", fontsize=7, ha=align)
    ax.set_xlabel("time from the sampling edge t0 (ns), hold_cycles = 260")
    ax.set_ylabel("held (outp - outn) change from the first read (mV)")
    ax.set_title("test-mode hold of +200 mV, input stepped to -200 mV, extracted core", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    save(fig, "droop.png")


# ---- sizing table ---------------------------------------------------------------------
def gmid():
    table = ROOT / "build/sizing/nmos_tt.csv"
    if not table.is_file():
        raise MissingRun(f"{table} is missing; run make tables first")
    t = np.genfromtxt(table, delimiter=",", names=True)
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
    save(fig, "gmid.png")


PLOTS = {
    "spectrum_tt": lambda: spectrum("tt"),
    "spectrum_ff_hot": lambda: spectrum("ff_hot"),
    "track_response": track_response,
    "psrr": psrr,
    "ripple_sidebands": ripple_sidebands,
    "droop": droop,
    "gmid": gmid,
}


def main(names):
    failed = 0
    for name in names or PLOTS:
        try:
            PLOTS[name]()
            print(f"plots: docs/{name}.png")
        except (MissingRun, OSError, ValueError) as e:
            print(f"plots: {name}: {e}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
