# ==============================================================================
# test_fit.py  Tests of the sweep reading and the coefficient fits
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from minthold import fit, volterra
from minthold.fit import SweepError

CASES = Path(__file__).resolve().parent / "cases"
OP = fit.OperatingPoint(vdd=1.2, vin=0.26, vgp=0.73, vs=0.32, vgl=0.46, vbp=0.66, vs_hold=0.40)


# ------------------------------------------------------------------------------
# sweep files
# ------------------------------------------------------------------------------
def test_good_sweep_and_its_taylor_set():
    # sweep_good.txt holds y = 0.5 + 2 d + 3 d^2 + 4 d^3, d = v - 0.3, at v = 0.20 .. 0.40
    d = fit.read_sweep(CASES / "sweep_good.txt", ["v-sweep", "i_ncs"])
    assert d.shape == (11, 2)
    assert fit.taylor(d[:, 0], d[:, 1], 0.3, 0.1) == pytest.approx([0.5, 2, 3, 4], rel=1e-6)
    # about 0.35: y = 0.608 + 2.33 e + 3.6 e^2 + 4 e^3 (hand expansion, e = v - 0.35)
    assert fit.taylor(d[:, 0], d[:, 1], 0.35, 0.06, order=3) == pytest.approx([0.608, 2.33, 3.6, 4], rel=1e-6)


@pytest.mark.parametrize("name,words", [
    ("sweep_garbled.txt", "not a number"),
    ("sweep_cut.txt", "1 fields, 2 expected"),
    ("sweep_wrong_columns.txt", "columns"),
    ("sweep_missing.txt", "missing"),
])
def test_damaged_sweep_fails(name, words):
    with pytest.raises(SweepError, match=words):
        fit.read_sweep(CASES / name, ["v-sweep", "i_ncs"])


def test_empty_short_and_nan_sweeps_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "short.txt").write_text(" v-sweep i_ncs\n 0.1 1\n 0.2 2\n")
    (tmp_path / "nan.txt").write_text(" v-sweep i_ncs\n" + "".join(f" 0.{k} {'nan' if k == 3 else k}\n" for k in range(8)))
    for name, words in (("empty.txt", "empty"), ("short.txt", "too few"), ("nan.txt", "non-finite")):
        with pytest.raises(SweepError, match=words):
            fit.read_sweep(tmp_path / name, ["v-sweep", "i_ncs"])


def test_one_row_files(tmp_path):
    (tmp_path / "ok.txt").write_text("c_track g_track\n1.5e-12 0.015\n")
    (tmp_path / "bad.txt").write_text("c_track g_track\n1.5e-12 no_such_vector\n")
    (tmp_path / "two.txt").write_text("c_track g_track\n1 2\n3 4\n")
    assert fit.read_sweep_row(tmp_path / "ok.txt", ["c_track", "g_track"]) == [1.5e-12, 0.015]
    with pytest.raises(SweepError, match="not a number"):
        fit.read_sweep_row(tmp_path / "bad.txt", ["c_track", "g_track"])
    with pytest.raises(SweepError, match="one row"):
        fit.read_sweep_row(tmp_path / "two.txt", ["c_track", "g_track"])


def test_too_few_points_in_the_window():
    with pytest.raises(SweepError, match="too few"):
        fit.taylor(np.linspace(0, 1, 11), np.zeros(11), 0.5, 0.05)


def test_device_sizes_come_from_the_cells(tmp_path):
    sizes = fit.device_sizes(CASES / "cells")
    assert sizes["nsf"] == "sg13_lv_nmos w=80u l=0.5u ng=8"
    assert sizes["cx"] == "sg13_lv_pmos w=5u l=1u ng=1"
    assert sizes["pcut"] == "sg13_lv_pmos w=120u l=0.13u ng=20"
    (tmp_path / "sfcore.sp").write_text((CASES / "cells" / "sfcore.sp").read_text().replace("XMctp", "XMcut"))
    (tmp_path / "pfollower.sp").write_text((CASES / "cells" / "pfollower.sp").read_text())
    with pytest.raises(SweepError, match="0 lines for XMctp"):
        fit.device_sizes(tmp_path)
    (tmp_path / "sfcore.sp").write_text((CASES / "cells" / "sfcore.sp").read_text().replace(" ng=24", ""))
    with pytest.raises(SweepError, match="XMcsp has no model with w, l and ng"):
        fit.device_sizes(tmp_path)


# ------------------------------------------------------------------------------
# fits
# ------------------------------------------------------------------------------
def test_two_dimensional_fit_recovers_each_term():
    u, v = np.meshgrid(np.arange(-0.1, 0.1001, 0.01), np.arange(-0.1, 0.1001, 0.01))
    u, v = u.ravel(), v.ravel()
    z = 1e-3 + 0.0125 * u - 0.0025 * v + 0.05 * u ** 2 - 0.012 * u * v + 0.001 * v ** 2 \
        + 0.03 * u ** 3 - 0.015 * u ** 2 * v + 0.003 * u * v ** 2 - 0.0004 * v ** 3 + 0.2 * u ** 4 * v
    c = fit.taylor2(u, v, z, 0.1)
    want = {(0, 0): 1e-3, (1, 0): 0.0125, (0, 1): -0.0025, (2, 0): 0.05, (1, 1): -0.012, (0, 2): 0.001,
            (3, 0): 0.03, (2, 1): -0.015, (1, 2): 0.003, (0, 3): -0.0004}
    for k, value in want.items():
        assert c[k] == pytest.approx(value, rel=1e-6, abs=1e-12), k


def test_cv_to_the_reference_convention():
    # Q = 50f v + 10f v^2 + 3f v^3 about 0.4 V: dQ/dv = 59.44f, Q''/2 = 13.6f, Q'''/6 = 3f.
    # Sampled as C(v) = dQ/dv = 50f + 20f v + 9f v^2; equation 10 in vgs = -v:
    # Cgs0 = 59.44f, Cgs1 = -13.6f, Cgs2 = 3f.
    v = np.arange(0.2, 0.6001, 0.01)
    c = 50e-15 + 20e-15 * v + 9e-15 * v ** 2
    inc = fit.taylor(v, c, 0.4, 0.1, order=4, terms=3)
    assert fit.reference_cv(inc, -1) == pytest.approx([59.44e-15, -13.6e-15, 3e-15], rel=1e-6, abs=0)
    assert fit.reference_cv(inc, 1)[1] == pytest.approx(13.6e-15, rel=1e-6, abs=0)


# ------------------------------------------------------------------------------
# a whole folder of sweeps with known coefficients
# ------------------------------------------------------------------------------
NSF = {(0, 0): 1.1e-3, (1, 0): 0.0125, (0, 1): -0.0017, (2, 0): 0.046, (1, 1): -0.0125, (0, 2): 0.0009,
       (3, 0): 0.037, (2, 1): -0.015, (1, 2): 0.0029, (0, 3): -0.0004}
PSF = {(0, 0): -1.1e-3, (1, 0): 0.017, (0, 1): -0.0008, (2, 0): -0.09, (1, 1): 0.01, (0, 2): -0.0001,
       (3, 0): 0.1, (2, 1): -0.03, (1, 2): -0.0004, (0, 3): -0.00005}


def write(folder, name, header, rows):
    with open(folder / name, "w") as f:
        f.write(" " + "  ".join(header) + "\n")
        for r in rows:
            f.write(" " + "  ".join(f"{x:.12e}" for x in r) + "\n")


def poly(c, u, v):
    return sum(k * u ** i * v ** j for (i, j), k in c.items())


def sweeps(folder):
    """Sweep files as ngspice writes them, from known polynomials."""
    grid = np.arange(-0.1, 0.1001, 0.01)
    line = np.arange(-0.15, 0.1501, 0.002)
    rows = [(u, OP.vs + v, poly(NSF, u, v)) for v in grid for u in grid]
    write(folder, "sweep_nsf_grid.txt", ["v-sweep", "v_nsf", "i_nsf"], rows)
    rows = [(u, OP.vgp + v, poly(PSF, u, v)) for v in grid for u in grid]
    write(folder, "sweep_psf_grid.txt", ["v-sweep", "v_psf", "i_psf"], rows)
    write(folder, "sweep_nsf_bulk.txt", ["v-sweep", "i_nsf_bulk"],
          [(x, 1.1e-3 + 1.25e-3 * x + 7.8e-4 * x ** 2 + 3.8e-4 * x ** 3) for x in line])
    write(folder, "sweep_nsf_drain.txt", ["v-sweep", "i_nsf_drain"],
          [(OP.vdd + x, 1.1e-3 + 4e-4 * x - 1e-4 * x ** 2 + 4e-5 * x ** 3) for x in line])
    # the nCS sinks current: the current into the node is negative
    write(folder, "sweep_ncs.txt", ["v-sweep", "i_ncs"],
          [(OP.vs + x, -(1.1e-3 + 7.6e-4 * x - 5e-4 * x ** 2 + 1.3e-3 * x ** 3)) for x in line])
    write(folder, "sweep_ncs_gate.txt", ["v-sweep", "i_ncs_gate"], [(OP.vgl + x, -(1.1e-3 + 0.0115 * x)) for x in line])
    write(folder, "sweep_pcs.txt", ["v-sweep", "i_pcs"],
          [(OP.vgp + x, 1.1e-3 - 3.3e-4 * x - 2.3e-4 * x ** 2 - 4e-4 * x ** 3) for x in line])
    write(folder, "sweep_pcs_gate.txt", ["v-sweep", "i_pcs_gate"], [(OP.vbp + x, 1.1e-3 - 0.0102 * x) for x in line])
    (folder / "sweep_caps.txt").write_text("cgs_on cgd_on cgs_p cgg_p\n3.0e-13 2.1e-13 2.3e-13 3.9e-13\n")
    # C-V: the nSF's C_sg = 64f - 10f v + 2f v^2; Cx = 30f + 40f v + 60f v^2 - 90f v^3
    v = np.arange(-0.8, 0.8001, 0.01)
    write(folder, "sweep_cv.txt", ["v", "c_sg_hold", "c_x"],
          [(x, 64e-15 - 10e-15 * x + 2e-15 * x * x, 30e-15 + 40e-15 * x + 60e-15 * x * x - 90e-15 * x ** 3) for x in v])
    # vgp and the hold node in their level: 420f + 50f l + 45f l^2 and 160f - 60f l + 60f l^2
    write(folder, "sweep_node_cv.txt", ["l", "c_vgp", "c_out"],
          [(x, 420e-15 + 50e-15 * x + 45e-15 * x * x, 160e-15 - 60e-15 * x + 60e-15 * x * x)
           for x in np.arange(-0.15, 0.1501, 0.01)])
    (folder / "port_op.txt").write_text("vs_port vgp_port\n0.32 0.73\n")
    (folder / "port_track.txt").write_text("c_track g_track\n1.72e-12 0.0148\n")
    (folder / "port_vgp.txt").write_text("c_vgp\n5.2e-13\n")
    write(folder, "port_hold.txt", ["v", "c_hold"],
          [(OP.vs_hold + x, 1.44e-12 + 20e-15 * x) for x in np.arange(-0.15, 0.1501, 0.01)])


def test_folder_fit_gives_the_known_coefficients(tmp_path):
    sweeps(tmp_path)
    c = fit.fit_folder(tmp_path, OP)
    for k, value in NSF.items():
        if sum(k):
            assert c.nsf[k] == pytest.approx(value, rel=1e-6), k
    for k, value in PSF.items():
        if sum(k):
            assert c.psf[k] == pytest.approx(value, rel=1e-6), k
    assert c.gm == pytest.approx([0.0125, 0.046, 0.037], rel=1e-6)
    assert c.gmb == pytest.approx([1.25e-3, 7.8e-4, 3.8e-4], rel=1e-6)
    assert c.gds == pytest.approx([4e-4, -1e-4, 4e-5], rel=1e-6)
    assert c.gcs == pytest.approx([7.6e-4, -5e-4, 1.3e-3], rel=1e-6)
    assert c.gm_ncs == pytest.approx(0.0115, rel=1e-6)
    assert c.gm_pcs == pytest.approx(0.0102, rel=1e-6)
    assert c.c_load == pytest.approx(1.42e-12, rel=1e-9, abs=0)
    assert c.c_load_p == pytest.approx(2.9e-13, rel=1e-9, abs=0)
    assert c.c_hold == pytest.approx(1.44e-12, rel=1e-6, abs=0)
    # C_sg about 0.40 V: 60.32f - 8.4f d + 2f d^2, so Cgs0 60.32f, Cgs1 +4.2f (in vgs), Cgs2 0.6667f
    assert c.cgs_hold == pytest.approx([60.32e-15, 4.2e-15, 2e-15 / 3], rel=1e-6, abs=0)
    # Cx about -0.41 V (track): C = 29.88889f - 54.587f d + 170.7f d^2 - 90f d^3
    assert c.cx_track == pytest.approx([29.88889e-15, 54.587e-15 / 2, 170.7e-15 / 3], rel=1e-6, abs=0)
    # Cx about 0.40 V (hold): 49.84f + 44.8f d - 48f d^2 - 90f d^3
    assert c.cx_hold == pytest.approx([49.84e-15, -44.8e-15 / 2, -48e-15 / 3], rel=1e-6, abs=0)
    # charges c1 / 2 and c2 / 3 of the node curves
    assert c.q_vgp == pytest.approx([25e-15, 15e-15], rel=1e-6, abs=0)
    assert c.q_out == pytest.approx([-30e-15, 20e-15], rel=1e-6, abs=0)


def test_node_loads_take_out_what_the_nodes_write(tmp_path):
    # nSF H1 at 121.09 MHz: (12.5 mS + jw 300f) / (12.5 mS + 2.46 mS + jw 1.72p), real part 0.83054;
    # vgp: 290f - 300f (1 - 0.83054) - 29.889f (1 + 0.83054) = 184.45f; hold node: 1420f - 29.889f
    sweeps(tmp_path)
    c = fit.fit_folder(tmp_path, OP)
    assert fit.node_loads(c) == pytest.approx((184.449e-15, 1390.111e-15), rel=1e-4, abs=0)


def test_follower_record_adds_the_current_source():
    c = {(1, 0): 0.0125, (0, 1): -0.0017, (0, 2): 0.0009, (0, 3): -0.0004,
         (2, 0): 0.0, (1, 1): 0.0, (3, 0): 0.0, (2, 1): 0.0, (1, 2): 0.0}
    f = fit.follower(c, [-1.1e-3, -7.6e-4, 5e-4, -1.3e-3], 1.42e-12, 3e-13, 0.024)
    # the source's own conductance adds to the v terms: -0.0017 - 0.00076, 0.0009 + 0.0005, ...
    assert (f.c01, f.c02, f.c03) == pytest.approx((-0.00246, 0.0014, -0.0017), rel=1e-9)
    assert (f.c10, f.c_load, f.c_gs, f.g_noise) == (0.0125, 1.42e-12, 3e-13, 0.024)


@pytest.mark.parametrize("name", ["sweep_nsf_grid.txt", "sweep_cv.txt", "port_hold.txt", "port_track.txt"])
def test_folder_fit_fails_on_a_missing_file(tmp_path, name):
    sweeps(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SweepError, match="missing"):
        fit.fit_folder(tmp_path, OP)


def test_folder_fit_fails_on_a_garbled_file(tmp_path):
    sweeps(tmp_path)
    p = tmp_path / "sweep_ncs.txt"
    lines = p.read_text().splitlines()
    lines[40] = lines[40][:20]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match="sweep_ncs.txt:41"):
        fit.fit_folder(tmp_path, OP)


def test_folder_fit_fails_without_transconductance(tmp_path):
    sweeps(tmp_path)
    rows = [(u, OP.vs + v, 1e-3) for v in np.arange(-0.1, 0.1001, 0.01) for u in np.arange(-0.1, 0.1001, 0.01)]
    write(tmp_path, "sweep_nsf_grid.txt", ["v-sweep", "v_nsf", "i_nsf"], rows)
    with pytest.raises(SweepError, match="no transconductance"):
        fit.fit_folder(tmp_path, OP)


def test_model_record_from_the_folder_fit(tmp_path):
    # channel-noise transconductance of each node: follower gm plus its current source's gm,
    # nSF 12.5 mS + 11.5 mS, pSF 17 mS + 10.2 mS; capacitances straight from the fit
    sweeps(tmp_path)
    m = fit.model(fit.fit_folder(tmp_path, OP))
    assert m.nsf.g_noise == pytest.approx(0.024, rel=1e-6)
    assert m.psf.g_noise == pytest.approx(0.0272, rel=1e-6)
    assert (m.nsf.c_load, m.nsf.c_gs) == pytest.approx((1.42e-12, 3.0e-13), rel=1e-9, abs=0)
    assert (m.c_gate, m.c_gate_source) == pytest.approx((3.9e-13, 2.3e-13), rel=1e-9, abs=0)
    assert m.c_h == pytest.approx(1.44e-12, rel=1e-6, abs=0)
    assert (m.track, m.q_vgp, m.q_out) == ("nodes", pytest.approx([25e-15, 15e-15], rel=1e-6, abs=0),
                                          pytest.approx([-30e-15, 20e-15], rel=1e-6, abs=0))


def test_hold_edge_fit(tmp_path):
    # step = -70 mV + 0.05 u + 0.02 u^2 - 0.3 u^3 about the middle copy's track level 0.32 V
    u = np.arange(-0.12, 0.1201, 0.02)
    write(tmp_path, "hold_edge.txt", ["vg", "v_track", "v_step"],
          [(0.73 + x, 0.32 + x, -0.07 + 0.05 * x + 0.02 * x * x - 0.3 * x ** 3) for x in u])
    assert fit.fit_hold_edge(tmp_path / "hold_edge.txt") == pytest.approx([-0.07, 0.05, 0.02, -0.3], rel=1e-6)


def test_edge_waveforms_average_the_edges(tmp_path):
    # gate common mode 0.7 V + 0.01 V per edge: the mean of edges 0..3 is 0.715 V
    t = np.arange(0, 30e-9, 5e-12)
    write(tmp_path, "edge.txt", ["time", "m_vgcm", "m_vgl", "m_ncut", "m_hold", "m_pcut", "m_vbp"],
          [(x, 0.7 + 0.01 * np.floor((x - 8e-9) / 4e-9 + 0.5), 0.46, 1.2, 0.0, 0.0, 0.66) for x in t])
    times, waves = fit.edge_waveforms(tmp_path / "edge.txt", 10e-9, 4e-9, 4)
    assert times[0] == 0.0
    assert waves[0][0] == pytest.approx(0.715, rel=1e-9)
    assert waves[1] == pytest.approx(0.46, rel=1e-9)
    assert waves[5] == pytest.approx(0.66, rel=1e-9)
    with pytest.raises(SweepError, match="does not cover"):
        fit.edge_waveforms(tmp_path / "edge.txt", 10e-9, 4e-9, 6)


def test_core_step_gives_its_hold_mode_term(tmp_path):
    # differential step -0.12 vd - 0.0125 vd^3 is per side d1 = -0.12, d3 = 4 (-0.0125) = -0.05.
    # nSF H1 = 0.8 at DC with c30 = 0.05: track K3 = 0.05 0.2^3 / 0.0125 = 0.032, the held step
    # d3 K1^3 = -0.0256; against the fundamental at 0.1 V, (0.01 / 4) K3 / K1: track 1e-4 (-80 dBc),
    # hold-mode term -8e-5 (-81.938 dBc, 180 deg from the track term), held 2e-5 (cancel 13.979 dB)
    vd = np.arange(-0.2, 0.2001, 0.025)
    write(tmp_path, "core_edge.txt", ["vg", "vd_track", "vd_step"],
          [(x / 2, x, -0.12 * x - 0.0125 * x ** 3) for x in vd])
    step = fit.fit_core_edge(tmp_path / "core_edge.txt")
    assert step == pytest.approx([0.0, -0.12, 0.0, -0.05], rel=1e-6, abs=1e-12)
    nsf = volterra.Follower(c10=0.01, c01=-0.0025, c20=0, c11=0, c02=0, c30=0.05, c21=0, c12=0, c03=0,
                            c_load=1e-12, c_gs=0.0)
    psf = volterra.Follower(c10=1e3, c01=0, c20=0, c11=0, c02=0, c30=0, c21=0, c12=0, c03=0, c_load=0.0, c_gs=0.0)
    m = volterra.Model(r_source=50.0, c_gate=0.0, c_gate_source=0.0, psf=psf, nsf=nsf, c_h=1e-12,
                       cgs=[0, 0, 0], cx_track=[0, 0, 0], cx_hold=[0, 0, 0], core_step=step, hold_mode="core")
    t = volterra.split_terms(m, 0.1, 0.0)
    assert t["track_hd3_dbc"] == pytest.approx(-80.0, abs=1e-3)
    assert t["hold_term_dbc"] == pytest.approx(-81.938, abs=1e-3)
    assert abs(t["hold_term_deg"]) == pytest.approx(180.0, abs=1e-6)
    assert t["cancel_db"] == pytest.approx(13.979, abs=1e-3)


def test_hold_slope_fit(tmp_path):
    # step = s (tau0 + tau2 u^2) at node slopes +40 and -45 mV/ns, tau0 200 ps, tau2 50 ps/V^2
    rows = []
    for x in np.arange(-0.12, 0.1201, 0.02):
        for slope in (4e7, -4.5e7):
            rows.append((0.73 + x, slope, 0.32 + x, -0.06 + slope * (200e-12 + 50e-12 * x * x)))
    write(tmp_path, "hold_slope.txt", ["vg", "slope", "v_track", "v_step"], rows)
    tau = fit.fit_hold_slope(tmp_path / "hold_slope.txt")
    assert tau == pytest.approx([200e-12, 0.0, 50e-12, 0.0], rel=1e-6, abs=1e-18)


# ------------------------------------------------------------------------------
# the model's terms against the transistors'
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("a,b,want", [(170.0, -170.0, -20.0), (-170.0, 170.0, 20.0), (10.0, 350.0, 20.0),
                                      (180.0, -180.0, 0.0), (90.0, -90.0, 180.0), (-100.0, 100.0, 160.0)])
def test_phase_difference_wraps(a, b, want):
    # 170 less -170 is 340, which wraps to -20; -100 less 100 is -200, which wraps to +160
    assert fit.phase_difference_deg(a, b) == pytest.approx(want, abs=1e-12)


MODEL_TERMS = {"track_hd3_dbc": -70.0, "track_hd3_deg": 175.0, "hold_term_dbc": -72.0, "hold_term_deg": 150.0}


def test_term_errors():
    # track 1.2 dB and 175 less -170 = -15 deg; hold-mode 3.5 dB and 150 less -160 = -50 deg
    tr = {"track_hd3_dbc": -71.2, "track_hd3_deg": -170.0, "hold_term_dbc": -75.5, "hold_term_deg": -160.0}
    e = fit.term_errors(MODEL_TERMS, tr)
    assert e["track_error_db"] == pytest.approx(1.2, abs=1e-9)
    assert e["track_phase_error_deg"] == pytest.approx(-15.0, abs=1e-9)
    assert e["hold_term_error_db"] == pytest.approx(3.5, abs=1e-9)
    assert e["hold_phase_error_deg"] == pytest.approx(-50.0, abs=1e-9)


@pytest.mark.parametrize("dbc,deg,want", [
    (-72.0, 150.0, -300.0),          # the same phasor: no miss (the 1e-15 floor)
    (-65.9794, 150.0, -6.0206),      # the transistors' twice the model's, in phase: half missed
    (-78.0206, 150.0, 0.0),          # half the model's, in phase: the miss is as large as the term
    (-72.0, -30.0, 6.0206),          # equal sizes in opposite phase: twice the term
    (-72.0, 90.0, 0.0),              # equal sizes 60 deg apart: a chord as long as the term
])
def test_hold_term_miss(dbc, deg, want):
    # the model's hold-mode term is -72 dBc at 150 deg against its track term
    tr = {"track_hd3_dbc": -70.0, "track_hd3_deg": 175.0, "hold_term_dbc": dbc, "hold_term_deg": deg}
    assert fit.hold_term_miss_db(MODEL_TERMS, tr) == pytest.approx(want, abs=1e-3)


@pytest.mark.parametrize("misses,want", [
    ({"sum_cv": -2.0, "sum_core": -19.0}, "sum_core"),
    ({"sum_core": -2.0, "sum_cv": -19.0}, "sum_cv"),
    ({"sum_cv_edge": 3.0, "sum_core": -1.0, "sum_cv": 0.5}, "sum_core"),
])
def test_closest_variant_in_both_orders(misses, want):
    assert fit.closest_variant(misses) == want


@pytest.mark.parametrize("misses", [{}, {"sum_core": float("nan")}])
def test_closest_variant_needs_finite_misses(misses):
    with pytest.raises(ValueError):
        fit.closest_variant(misses)
