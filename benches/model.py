#!/usr/bin/env python3
# ============================================================================
# model.py  Volterra model against the transistors, SFDR at 121 MHz
# ============================================================================
# Command bench. One clocked run of the sfdr bench's circuit gives the
# transistors' figure and the track-mode operating point; the sweeps of
# minthold/fit.py run at that point and the model predicts at the same
# conditions. The sfdr deck is read from benches/sfdr.sp so that both benches
# simulate the same circuit; only probes of the operating point are added.
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from minthold import fit, volterra  # noqa: E402
from minthold.spectrum import RecordError, analyze_held, hd3_phase_deg, hold_terms, read_record  # noqa: E402

N = 64              # holds in the record
CYCLES = 31         # fin = 31/64 fs
FS = 250e6
AIN = 0.1           # V, per-side peak at the source (400 mVpp differential)
T_FIRST_EDGE = 33.05e-9  # s, the first recorded hold edge (t0 of benches/sfdr.sp)
TOP_CELLS = ("bias", "pfollower", "sfcore", "clkgen", "amux", "ota")

OP_PROBES = """
* ---- operating point for the model: late in the track before the first record ----
let m_t1 = t0 - 0.7n
let m_t2 = t0 - 0.1n
let m_h1 = t0 + 1.5n
let m_h2 = t0 + 1.9n
let m_vgp = (v(x1.vgp) + v(x1.vgn)) / 2
let m_vs = (v(outp) + v(outn)) / 2
let m_vin = (v(vinp) + v(vinn)) / 2
let m_vgl = v(x1.xsf.gl)
let m_vbp = v(x1.vbp)
meas tran op_vgp avg m_vgp from=$&m_t1 to=$&m_t2
meas tran op_vs avg m_vs from=$&m_t1 to=$&m_t2
meas tran op_vin avg m_vin from=$&m_t1 to=$&m_t2
meas tran op_vgl avg m_vgl from=$&m_t1 to=$&m_t2
meas tran op_vbp avg m_vbp from=$&m_t1 to=$&m_t2
meas tran op_vs_hold avg m_vs from=$&m_h1 to=$&m_h2
echo "model_op $&op_vin $&op_vgp $&op_vs $&op_vgl $&op_vbp $&op_vs_hold"
* ---- gate lines at the hold edges, for the hold-edge copies ----
let m_vgcm = (v(x1.vgp) + v(x1.vgn)) / 2
let m_ncut = v(x1.ncut)
let m_hold = v(x1.hold)
let m_pcut = v(x1.pcut)
set wr_singlescale
set wr_vecnames
wrdata edge.txt m_vgcm m_vgl m_ncut m_hold m_pcut m_vbp
"""
# The terms printed, each against the fundamental, and the hold-mode variants judged against the
# transistors' hold-mode term; the kept model sums the track term and the core's held step.
TERMS = ("dynamic_track", "static_track", "pedestal_cgs", "cx_track", "cx_hold", "cv_part", "core_step",
         "edge_part", "stage_step", "hold_edge", "hold_slope", "reference", "sum_cv", "sum_cv_edge",
         "sum_cv_edge_slope", "sum_core", "sum_stage", "sum")
VARIANTS = ("reference", "sum_cv", "sum_cv_edge", "sum_cv_edge_slope", "sum_core", "sum_stage")
KEPT = f"sum_{fit.HOLD_MODE}"
# The pfollower-and-core step costs 45 s of one core and is never the kept term; make model_corners
# sets MODEL_STAGE=1, CI's run leaves it out so that the bench grows by less than a minute.
STAGE = os.environ.get("MODEL_STAGE", "0") == "1"


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def includes(netlist):
    """Cells the netlist lacks come from their schematics in cells/."""
    text = open(netlist).read().lower()
    return [str(ROOT / "cells" / f"{c}.sp") for c in TOP_CELLS if f".subckt {c} " not in text]


def record_deck(header, netlist):
    """benches/sfdr.sp with the models, the cells and the operating-point probes."""
    deck = (ROOT / "benches" / "sfdr.sp").read_text()
    top = ".include $ROOT/cells/minthold.sp"
    if deck.count(top) != 1 or deck.count(".endc") != 1 or len(re.findall(r"^save ", deck, re.M)) != 1:
        fail("benches/sfdr.sp no longer has one top include, one save line and one .endc")
    inc = [header, netlist] + includes(netlist) + [str(ROOT / "cells" / "minthold.sp")]
    deck = deck.replace(top, "".join(f".include {p}\n" for p in inc).rstrip("\n"))
    deck = re.sub(r"^(save .*)$", r"\1 x1.vgp x1.vgn x1.xsf.gl x1.vbp x1.ncut x1.hold x1.pcut vinp vinn", deck, flags=re.M)
    return deck.replace(".endc", OP_PROBES.lstrip("\n") + ".endc")


def run(deck_path, log_path, what):
    p = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True)
    log = p.stdout + p.stderr
    log_path.write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        fail(f"ngspice failed on the {what} (exit {p.returncode}); see {log_path}")
    return log


def hold_mode_fits(folder, env, sizes, corner, coef, op):
    """The hold-mode terms from block runs at the record's hold edges: the nSF and nCS copies' charge,
    their aperture delay, and the whole core's held step (the kept one)."""
    t, waves = fit.edge_waveforms(str(folder / "edge.txt"), T_FIRST_EDGE, 1 / FS, N)
    (folder / "edge.sp").write_text(fit.hold_edge_deck(env["HEADER"], sizes, corner, t, waves, coef.c_hold))
    fit.run_ngspice(str(folder / "edge.sp"), str(folder / "edge.log"))
    coef.hold_edge = fit.fit_hold_edge(str(folder / "hold_edge.txt"))
    (folder / "slope.sp").write_text(fit.hold_slope_deck(env["HEADER"], sizes, corner, t, waves, coef.c_hold))
    fit.run_ngspice(str(folder / "slope.sp"), str(folder / "slope.log"))
    coef.hold_slope = fit.fit_hold_slope(str(folder / "hold_slope.txt"))
    (folder / "core_edge.sp").write_text(fit.core_edge_deck(env["HEADER"], env["NETLIST"], includes(env["NETLIST"]),
                                                            corner, t, waves, op.vgl))
    fit.run_ngspice(str(folder / "core_edge.sp"), str(folder / "core_edge.log"))
    coef.core_step = fit.fit_core_edge(str(folder / "core_edge.txt"))
    if STAGE:
        (folder / "stage_edge.sp").write_text(fit.stage_edge_deck(env["HEADER"], env["NETLIST"],
                                                                  includes(env["NETLIST"]), corner, t, waves, op))
        fit.run_ngspice(str(folder / "stage_edge.sp"), str(folder / "stage_edge.log"))
        coef.stage_step = fit.fit_core_edge(str(folder / "stage_edge.txt"))


def main():
    env = {k: os.environ.get(f"SIGNOFF_{k}") for k in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP")}
    if not all(env[k] for k in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP")):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    folder = Path(env["DIR"])
    corner = env["CORNER"] or "?"

    # ---- transistors: the sfdr bench's circuit, record and measurement ----
    deck = folder / "record.sp"
    deck.write_text(record_deck(env["HEADER"], env["NETLIST"]))
    log = run(deck, folder / "record.log", "transistor record")
    try:
        rec = read_record(folder / "held.txt", 5)
        tr = analyze_held(rec[:, 0], rec[:, 1], CYCLES, n_expected=N, amplitude_in=2 * AIN)
        tr["hd3_deg"] = hd3_phase_deg(rec[:, 1], CYCLES, n_expected=N)
        tr_terms = hold_terms(rec[:, 2], rec[:, 1], CYCLES, n_expected=N)
    except (RecordError, OSError) as e:
        fail(f"transistor record: {e}")
    m = re.search(r"^model_op((?:\s+[-+0-9.eE]+){6})\s*$", log, re.M)
    if not m:
        fail("the record printed no operating point (model_op)")
    vin, vgp, vs, vgl, vbp, vs_hold = (float(v) for v in m.group(1).split())
    op = fit.OperatingPoint(vdd=float(env["VDD"]), vin=vin, vgp=vgp, vs=vs, vgl=vgl, vbp=vbp,
                            vs_hold=vs_hold, temp=float(env["TEMP"]))

    # ---- sweeps and fits at that operating point ----
    try:
        sizes = fit.device_sizes(str(ROOT / "cells"))
    except fit.SweepError as e:
        fail(str(e))
    (folder / "devices.sp").write_text(fit.device_deck(op, env["HEADER"], sizes, corner))
    (folder / "ports.sp").write_text(fit.port_deck(op, env["HEADER"], env["NETLIST"], includes(env["NETLIST"]), corner))
    try:
        fit.run_ngspice(str(folder / "devices.sp"), str(folder / "devices.log"))
        fit.run_ngspice(str(folder / "ports.sp"), str(folder / "ports.log"))
        coef = fit.fit_folder(str(folder), op)
        hold_mode_fits(folder, env, sizes, corner, coef, op)
    except fit.SweepError as e:
        fail(str(e))
    model = fit.model(coef)
    volterra.save(model, folder / "model.json")

    # ---- prediction at the sfdr bench's conditions ----
    fin = CYCLES / N * FS
    k1, terms = volterra.held_kernels(model, 2 * math.pi * fin)
    sfdr = float(volterra.sfdr_dbc(model, AIN, fin))
    c_h = coef.c_hold
    figures = {
        "sfdr_dbc": sfdr,
        "transistor_sfdr_dbc": tr["sfdr_dbc"],
        "error_db": abs(sfdr - tr["sfdr_dbc"]),
        "hd3_dbc": -sfdr,
        "transistor_hd3_dbc": tr["hd3_dbc"],
        "transistor_hd3_deg": tr["hd3_deg"],
        "transistor_hd2_dbc": tr["hd2_dbc"],
        "residue_phase_error_deg": fit.phase_difference_deg(float(volterra.hd3_phase_deg(model, fin)), tr["hd3_deg"]),
        "gain_db": 20 * math.log10(float(volterra.gain(model, fin))),
        "transistor_gain_db": tr["gain_db"],
    }

    # track term and hold-mode term, each against its own fundamental
    model_terms = volterra.split_terms(model, AIN, fin)
    for name in ("track_hd3_dbc", "track_hd3_deg", "hold_term_dbc", "hold_term_deg", "cancel_db"):
        figures[f"model_{name}"] = model_terms[name]
        figures[f"transistor_{name}"] = tr_terms[name]
    figures.update(fit.term_errors(model_terms, tr_terms))
    figures["residue_phase_error_abs_deg"] = abs(figures["residue_phase_error_deg"])

    # the track term of the followers in cascade, without the coupling of the nodes
    cascade = volterra.split_terms(dataclasses.replace(model, track="chain"), AIN, fin)
    errors = fit.term_errors(cascade, tr_terms)
    figures["chain_track_hd3_dbc"] = cascade["track_hd3_dbc"]
    figures["chain_track_hd3_deg"] = cascade["track_hd3_deg"]
    figures["chain_track_error_db"] = errors["track_error_db"]
    figures["chain_track_phase_error_deg"] = errors["track_phase_error_deg"]

    misses = {}
    for total in VARIANTS if STAGE else VARIANTS[:-1]:
        variant = volterra.split_terms(model, AIN, fin, total)
        errors = fit.term_errors(variant, tr_terms)
        misses[total] = fit.hold_term_miss_db(variant, tr_terms)
        figures[f"{total}_hold_term_dbc"] = variant["hold_term_dbc"]
        figures[f"{total}_hold_term_deg"] = variant["hold_term_deg"]
        figures[f"{total}_hold_term_error_db"] = errors["hold_term_error_db"]
        figures[f"{total}_hold_phase_error_deg"] = errors["hold_phase_error_deg"]
        figures[f"{total}_hold_term_miss_db"] = misses[total]
        figures[f"{total}_sfdr_dbc"] = -20 * math.log10(float(volterra.hd3(model, AIN, fin, total)))
    figures["kept_is_closest"] = float(fit.closest_variant(misses) == KEPT)

    for name in TERMS if STAGE else [t for t in TERMS if "stage" not in t]:
        figures[f"{name}_dbc"] = float(20 * np.log10(np.abs(terms[name]) / np.abs(4 * k1) * AIN ** 2))
        figures[f"{name}_deg"] = float(volterra.hd3_phase_deg(model, fin, name))
    figures["model_bw_ghz"] = volterra.bandwidth_hz(model) / 1e9
    figures["c_hold_ff"] = c_h * 1e15
    figures["ktc_noise_uv"] = 1e6 * math.sqrt(volterra.ktc_noise_v2(c_h, op.temp))
    figures["follower_noise_uv"] = 1e6 * math.sqrt(volterra.follower_noise_v2(model))
    for k, v in figures.items():
        if not math.isfinite(v):
            fail(f"{k} is not finite")

    print(f"# model at {corner}: Volterra kernels of the coupled nodes from ngspice sweeps at the clocked track "
          "point; transistors: the sfdr bench's circuit and measurement")
    print("# HD3 terms at 400 mVpp, 121.09 MHz: size against the fundamental, phase against its cube;")
    print("# track and hold-mode terms as spectrum.hold_terms splits the record (track read before the hold edge),")
    print("# hold-mode phases against the track term; the kept model's hold-mode term is the core's held step")
    print("# (core_step), its C-V part cv_part = pedestal_cgs + cx_track + cx_hold, and edge_part the rest")
    for k, v in figures.items():
        print(f"{k} = {v:.4g}")
    table(coef, op)
    return 0


def table(coef, op):
    """The fitted coefficients as comment lines, each with its source."""
    rows = [("op", f"vin {op.vin:.4f} V, vgp {op.vgp:.4f} V, hold node {op.vs:.4f} V in track and "
                   f"{op.vs_hold:.4f} V in hold, gate line {op.vgl:.4f} V, vbp {op.vbp:.4f} V", "")]
    rows.append(("gm", " ".join(f"{v:.4g}" for v in coef.gm) + " A/V^k", coef.source["gm"]))
    rows.append(("gmb", " ".join(f"{v:.4g}" for v in coef.gmb) + " A/V^k", coef.source["gmb"]))
    rows.append(("gds", " ".join(f"{v:.4g}" for v in coef.gds) + " A/V^k", coef.source["gds"]))
    rows.append(("gcs", " ".join(f"{v:.4g}" for v in coef.gcs) + " A/V^k", coef.source["ncs"]))
    rows.append(("nsf", " ".join(f"c{i}{j} {v:.4g}" for (i, j), v in sorted(coef.nsf.items()) if i + j), coef.source["nsf"]))
    rows.append(("psf", " ".join(f"c{i}{j} {v:.4g}" for (i, j), v in sorted(coef.psf.items()) if i + j), coef.source["psf"]))
    rows.append(("pcs", " ".join(f"{v:.4g}" for v in coef.pcs[1:]) + " A/V^k", coef.source["pcs"]))
    for name in ("cgs_on", "cgd_on", "cgs_p", "c_load", "c_load_p", "c_hold"):
        rows.append((name, f"{getattr(coef, name) * 1e15:.1f} fF", coef.source.get(name, "")))
    rows.append(("g_port", f"{coef.g_port * 1e3:.3f} mS (nSF node from the fits {1e3 * (coef.nsf[(1, 0)] - coef.nsf[(0, 1)] - coef.ncs[1]):.3f} mS)", "sfcore port outp in track, real admittance"))
    rows.append(("cgs_hold", " ".join(f"{v * 1e15:.4g}" for v in coef.cgs_hold) + " fF/V^k", coef.source["cgs_hold"]))
    rows.append(("cx_track", " ".join(f"{v * 1e15:.4g}" for v in coef.cx_track) + " fF/V^k", coef.source["cx_track"]))
    rows.append(("cx_hold", " ".join(f"{v * 1e15:.4g}" for v in coef.cx_hold) + " fF/V^k", coef.source["cx_hold"]))
    rows.append(("q_vgp", " ".join(f"{v * 1e15:.4g}" for v in coef.q_vgp) + " fF/V^(k-1), k = 2, 3", coef.source["q_vgp"]))
    rows.append(("q_out", " ".join(f"{v * 1e15:.4g}" for v in coef.q_out) + " fF/V^(k-1), k = 2, 3", coef.source["q_out"]))
    vgp_node, out_node = fit.node_loads(coef)
    rows.append(("nodes", f"vgp {vgp_node * 1e15:.1f} fF, hold node {out_node * 1e15:.1f} fF",
                 "c_load_p and c_load less the nSF's Cgs and the Cx pair as the ports drive them"))
    rows.append(("hold_edge", " ".join(f"{v:.4g}" for v in coef.hold_edge) + " V^(1-k)", coef.source["hold_edge"]))
    rows.append(("hold_slope", " ".join(f"{v * 1e12:.4g}" for v in coef.hold_slope) + " ps/V^k", coef.source["hold_slope"]))
    rows.append(("core_step", " ".join(f"{v:.4g}" for v in coef.core_step) + " V^(1-k)", coef.source["core_step"]))
    if STAGE:
        rows.append(("stage_step", " ".join(f"{v:.4g}" for v in coef.stage_step) + " V^(1-k)",
                     coef.source["stage_step"]))
    else:
        rows.append(("stage_step", "not run: MODEL_STAGE=1 (make model_corners) runs it", ""))
    for name, value, source in rows:
        print(f"# {name:9s} {value}" + (f"  [{source}]" if source else ""))


if __name__ == "__main__":
    sys.exit(main())
