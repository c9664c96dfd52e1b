# ==============================================================================
# test_volterra.py  Tests of the Volterra kernels against hand results
# ==============================================================================
# Each expected value was worked out by hand from the reference's equations 4 to
# 18 (or the node equation they come from), not from the code under test.
import math

import numpy as np
import pytest

from minthold import spectrum as S
from minthold import volterra as V

W = 1e10            # rad/s
C = 1e-12           # F
G1 = 0.01           # S


def node(c_load=C, c_gs=0.0, **c):
    names = ("c10", "c01", "c20", "c11", "c02", "c30", "c21", "c12", "c03")
    return V.Follower(**{n: c.get(n, 0.0) for n in names}, c_load=c_load, c_gs=c_gs)


def ideal_psf():
    # H1 = 1 at DC exactly; no nonlinearity
    return node(c10=1e3)


def model(nsf, psf=None, c_h=1e-12, cgs=(0, 0, 0), cx_track=(0, 0, 0), cx_hold=(0, 0, 0)):
    return V.Model(r_source=50.0, c_gate=1e-12, c_gate_source=0.0, psf=psf or ideal_psf(), nsf=nsf,
                   c_h=c_h, cgs=list(cgs), cx_track=list(cx_track), cx_hold=list(cx_hold))


# ------------------------------------------------------------------------------
# track mode, one follower driving C_H (equations 4 to 8)
# ------------------------------------------------------------------------------
def test_h1_is_t_over_one_plus_t():
    # T = 0.01 / (j 1e10 1e-12) = -j, so H1 = -j / (1 - j) = 0.5 - 0.5j
    f = node(c10=G1)
    assert V.loop_gain(f, W) == pytest.approx(-1j)
    assert V.h1(f, W) == pytest.approx(0.5 - 0.5j, rel=1e-12)


def test_h1_with_gate_source_capacitance():
    # (g + jwCgs) / (g + jw(C + Cgs)) with Cgs = 1 pF: (0.01 + 0.01j) / (0.01 + 0.02j) = 0.6 - 0.2j
    assert V.h1(node(c10=G1, c_gs=1e-12), W) == pytest.approx(0.6 - 0.2j, rel=1e-12)


def test_h2_equation_6():
    # g2 / (j 2w C) / [(1 + T(w))^2 (1 + T(2w))] = 0.05 (20 + 10j) = 1 + 0.5j
    assert V.h2(node(c10=G1, c20=0.05), W, W) == pytest.approx(1 + 0.5j, rel=1e-12)


def test_h3_equation_8_cubic_transconductance():
    # g3 / [j 3w C (1 + T(w))^3 (1 + T(3w))] = 0.02 / (0.04 - 0.08j) = 0.1 + 0.2j
    assert V.h3(node(c10=G1, c30=0.02), W) == pytest.approx(0.1 + 0.2j, rel=1e-12)


def test_h3_equation_8_second_order_product():
    # numerator g3 - 2 g2^2 / (g1 + j2wC) = 0.02 - (0.1 - 0.2j); over 0.04 - 0.08j: -2.4 + 0.2j
    assert V.h3(node(c10=G1, c20=0.05, c30=0.02), W) == pytest.approx(-2.4 + 0.2j, rel=1e-12)


# ------------------------------------------------------------------------------
# static track terms: node conductance and cross terms, at DC
# ------------------------------------------------------------------------------
# g = 10 mS, node conductance 2.5 mS: H1 = 0.8, U = 1 - H1 = 0.2, D = 12.5 mS
@pytest.mark.parametrize("term,value,h3", [
    ("c03", -0.01, -0.01 * 0.512 / 0.0125),           # v^3: -0.4096
    ("c21", 0.1, 0.1 * 0.04 * 0.8 / 0.0125),          # u^2 v: 0.256
    ("c12", 0.05, 0.05 * 0.2 * 0.64 / 0.0125),        # u v^2: 0.512
    ("c30", 0.02, 0.02 * 0.008 / 0.0125),             # u^3: 0.0128
    ("c02", 0.05, 2.56 * 2 * 0.05 * 0.8 / 0.0125),    # H2 = 2.56, then 2 c02 V H2 / D: 16.384
    ("c11", 0.02, 0.256 * 0.02 * (0.2 - 0.8) / 0.0125),  # H2 = 0.256, then c11 (U - V) H2 / D
])
def test_static_third_order_terms(term, value, h3):
    f = node(c10=G1, c01=-0.0025, **{term: value})
    assert V.h1(f, 0.0) == pytest.approx(0.8, rel=1e-12)
    assert V.h3(f, 0.0) == pytest.approx(h3, rel=1e-9)


def test_static_split_keeps_the_whole_track_term():
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01, c30=0.02))
    k1, terms = V.held_kernels(m, 2 * math.pi * 121e6)
    _, k3, _ = V.track_kernels(m, 2 * math.pi * 121e6)
    assert terms["static_track"] + terms["dynamic_track"] == pytest.approx(k3, rel=1e-12)
    # at DC the whole track term is static: -0.4096 + 0.0128
    k1, terms = V.held_kernels(m, 0.0)
    assert terms["static_track"] == pytest.approx(-0.3968, rel=1e-9)
    assert abs(terms["dynamic_track"]) < 1e-12


def test_static_term_follows_the_linear_response():
    # ideal source and pSF; H1n(w) / H1n(0) = 1 / (1 + 0.8j) at 1e10 rad/s, so the static term
    # is K3(0) / (1 + 0.8j)^3 = -0.4096 / (-0.92 + 1.888j)
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01), psf=node(c10=1e3, c_load=0.0))
    m.c_gate = 0.0
    assert V.static_track(m, W) == pytest.approx(-0.4096 / (-0.92 + 1.888j), rel=1e-9)


# ------------------------------------------------------------------------------
# the chain: 50 ohm source, pSF, nSF
# ------------------------------------------------------------------------------
def test_source_transfer_50_ohm():
    # 1 / (1 + j w R C) = 1 / (1 + 0.5j) = 0.8 - 0.4j
    assert V.source_transfer(model(node(c10=G1)), W) == pytest.approx(0.8 - 0.4j, rel=1e-9)


def test_cascade_third_order():
    # pSF: H1 0.8, H2 2.56, H3 16.384 (c02 = 0.05); nSF the same:
    # K3 = 0.8 16.384 + 2 (2.56 0.8 2.56) + 16.384 0.8^3 = 31.981568
    stage = node(c10=G1, c01=-0.0025, c02=0.05)
    k1, k3, x1 = V.track_kernels(model(stage, psf=stage), 0.0)
    assert k1 == pytest.approx(0.64, rel=1e-12)
    assert x1 == pytest.approx(0.8, rel=1e-12)
    assert k3 == pytest.approx(31.981568, rel=1e-9)


# pSF without load: H1p 0.8, H2p 2.56, H3p 16.384 at every frequency (c02 = 0.05, as above).
# nSF g = 10 mS into 1 pF at w = 1e10: H1n(kw) = 1 / (1 + jk); with c20 = 0.05,
# H2n(w, w) = 1 + 0.5j, H2n(w, 2w) = c20 (j / (1 + j)) (2j / (1 + 2j)) / (0.01 (1 + 3j)) = 1,
# H3n = -2 c20 U H2n(w, w) / D(3w) = -2.5
def flat_psf():
    return node(c10=G1, c01=-0.0025, c02=0.05, c_load=0.0)


def test_cascade_kernels_away_from_dc():
    m = model(node(c10=G1, c20=0.05), psf=flat_psf())
    m.c_gate = 0.0
    c = V.chain(m, W)
    # K1 = 0.8 / (1 + j)
    assert c["k1"] == pytest.approx(0.4 - 0.4j, rel=1e-12)
    # K2 = H1n(2w) X2 + H2n(w, w) X1^2 = 2.56 / (1 + 2j) + 0.64 (1 + 0.5j)
    assert c["k2"] == pytest.approx(1.152 - 0.704j, rel=1e-12)
    # K3 = H1n(3w) X3 + 2 H2n(w, 2w) X1 X2 + H3n X1^3 = 16.384 / (1 + 3j) + 4.096 - 1.28
    assert c["k3"] == pytest.approx(4.4544 - 4.9152j, rel=1e-12)


def test_cascade_linear_second_stage_away_from_dc():
    # nSF linear: K2 = 2.56 / (1 + 2j), K3 = 16.384 / (1 + 3j)
    m = model(node(c10=G1), psf=flat_psf())
    m.c_gate = 0.0
    c = V.chain(m, W)
    assert c["k2"] == pytest.approx(0.512 - 1.024j, rel=1e-12)
    assert c["k3"] == pytest.approx(1.6384 - 4.9152j, rel=1e-12)


def test_source_transfer_with_the_bootstrapped_gate():
    # Miller: C_in = 1 pF - 0.5 pF 0.8 = 0.6 pF; 1 / (1 + j 1e10 50 0.6 pF) = 1 / (1 + 0.3j)
    m = model(node(c10=G1), psf=flat_psf())
    m.c_gate_source = 0.5e-12
    assert V.source_transfer(m, W) == pytest.approx(1 / (1 + 0.3j), rel=1e-12)


def test_cascade_carries_the_first_stage_cubic():
    # pSF cubic only (-0.4096), nSF linear 0.8: K3 = -0.32768
    k1, k3, _ = V.track_kernels(model(node(c10=G1, c01=-0.0025), psf=node(c10=G1, c01=-0.0025, c03=-0.01)), 0.0)
    assert k3 == pytest.approx(-0.32768, rel=1e-9)


# ------------------------------------------------------------------------------
# the coupled nodes: the Cx pair across the sides
# ------------------------------------------------------------------------------
# A stiff pSF (x = 1 at every order), the gate on the source (no gate capacitance), a linear nSF of
# 10 mS into 1 pF at w = 1e10: V1 = 0.01 / (0.01 + 0.01j) = 0.5 - 0.5j, W1 = V1 + X1 = 1.5 - 0.5j.
def coupled(cx_track):
    m = model(node(c10=G1), psf=node(c10=1e6, c_load=0.0), cx_track=cx_track)
    m.c_gate = 0.0
    m.track, m.c_out_node = "nodes", C
    return m


def test_nodes_cx_cubic_charge():
    # q3x = 1e-15 F/V^2: the hold node loses -j 3w q3x W1^3 = -3e-5j (2.25 - 3.25j) = -9.75e-5 - 6.75e-5j,
    # into 0.01 + 0.03j: K3 = -3.0e-3 + 2.25e-3j
    c = V.nodes(coupled([0.0, 0.0, 1e-15]), W)
    assert c["k1"] == pytest.approx(0.5 - 0.5j, rel=1e-9)
    assert c["k3"] == pytest.approx(-3.0e-3 + 2.25e-3j, rel=1e-6)


def test_nodes_cx_square_charge_through_the_second_order():
    # q2x = -Cx1 = 1e-15 F/V: second order -j 2w q2x W1^2 = -3e-5 - 4e-5j into 0.01 + 0.02j gives
    # V2 = -2.2e-3 + 4e-4j; third order -j 3w 2 q2x W1 V2 = 1.02e-7 + 1.86e-7j into 0.01 + 0.03j:
    # K3 = 6.6e-6 - 1.2e-6j
    c = V.nodes(coupled([0.0, -1e-15, 0.0]), W)
    assert c["k2"] == pytest.approx(-2.2e-3 + 4e-4j, rel=1e-6)
    assert c["k3"] == pytest.approx(6.6e-6 - 1.2e-6j, rel=1e-6)


def test_nodes_cx_charge_enters_vgp():
    # now the nSF stiff (V = X) and vgp a 10 mS node into 1 pF: X1 = 0.5 - 0.5j, W1 = 2 X1 = 1 - j.
    # Second order: vgp gains +j 2w q2x W1^2 = 4e-5 into 0.01 + 0.02j, X2 = 8e-4 - 1.6e-3j (W2 = 0).
    # Third order: vgp loses j 3w q3x W1^3, -3e-5j (-2 - 2j) = -6e-5 + 6e-5j into 0.01 + 0.03j: 1.2e-3 + 2.4e-3j
    m = model(node(c10=1e6, c_load=0.0), psf=node(c10=G1), cx_track=[0.0, -1e-15, 1e-15])
    m.c_gate = 0.0
    m.track, m.c_vgp_node = "nodes", C
    c = V.nodes(m, W)
    assert c["x1"] == pytest.approx(0.5 - 0.5j, rel=1e-9)
    assert c["x2"] == pytest.approx(8e-4 - 1.6e-3j, rel=1e-6)
    assert c["k3"] == pytest.approx(1.2e-3 + 2.4e-3j, rel=1e-6)


def test_nodes_grounded_charge_on_the_hold_node():
    # the same cubic charge grounded on the hold node: -j 3w q3 V1^3, V1^3 = (0.5 - 0.5j)^3 = -0.25 - 0.25j,
    # -3e-5j (-0.25 - 0.25j) = -7.5e-6 + 7.5e-6j into 0.01 + 0.03j: K3 = 1.5e-4 + 3e-4j
    m = coupled([0.0, 0.0, 0.0])
    m.q_out = [0.0, 1e-15]
    assert V.nodes(m, W)["k3"] == pytest.approx(1.5e-4 + 3e-4j, rel=1e-6)


def test_nodes_without_coupling_are_the_chain():
    # no Cx, no nSF Cgs and no bootstrapped gate: nothing flows back, so the two forms agree
    m = model(node(c10=G1, c01=-0.0025, c20=0.05, c11=-0.01, c30=0.02), psf=flat_psf())
    m.c_out_node, m.c_vgp_node = m.nsf.c_load, m.psf.c_load
    nodes, cascade = V.nodes(m, np.array([0.0, W])), V.chain(m, np.array([0.0, W]))
    for k in ("x1", "x2", "k1", "k2", "k3"):
        assert nodes[k] == pytest.approx(cascade[k], rel=1e-9), k
    m.track = "nodes"
    assert V.track_kernels(m, W)[1] == pytest.approx(cascade["k3"][1], rel=1e-9)
    m.track = "nokind"
    with pytest.raises(ValueError, match="chain or nodes"):
        V.track_kernels(m, W)


# ------------------------------------------------------------------------------
# hold mode (equations 12 to 18)
# ------------------------------------------------------------------------------
def test_hold_terms_and_their_signs():
    # H1 = 0.8, X1 = 1, C_H = 1 pF
    # pedestal: -(Cgs2 / C_H) H1^3 = -(2e-3) 0.512 = -1.024e-3 (equation 14's minus)
    # Cx in track: +(Cx2 / C_H) (1 + H1)^3 = +1e-3 5.832 = 5.832e-3 (equation 18's plus)
    # Cx gate grounded in hold: -(Cx2h / C_H) H1^3 = -(-0.3) 0.512 = +0.1536
    m = model(node(c10=G1, c01=-0.0025), cgs=(60e-15, 5e-15, 2e-15), cx_track=(20e-15, 0, 1e-15),
              cx_hold=(45e-15, 0, -300e-15))
    k1, terms = V.held_kernels(m, 0.0)
    assert terms["pedestal_cgs"] == pytest.approx(-1.024e-3, rel=1e-9)
    assert terms["cx_track"] == pytest.approx(5.832e-3, rel=1e-9)
    assert terms["cx_hold"] == pytest.approx(0.1536, rel=1e-9)
    assert terms["sum"] == pytest.approx(0.158408, rel=1e-9)
    # equation 18 alone: 0.158408 - 0.1536
    assert terms["reference"] == pytest.approx(0.004808, rel=1e-9)


def test_hold_edge_term():
    # held step d(v) = d2 v^2 + d3 v^3 in the track level: +d3 H1^3 = 0.5 0.512 and +d2 H1^2 = 0.1 0.64;
    # equation 18 as the reference writes it leaves the term out
    m = model(node(c10=G1, c01=-0.0025))
    m.hold_edge = [0.0, 0.0, 0.1, 0.5]
    m.hold_mode = "cv_edge"
    k1, terms = V.held_kernels(m, 0.0)
    assert terms["hold_edge"] == pytest.approx(0.256, rel=1e-12)
    assert terms["sum"] == pytest.approx(0.256, rel=1e-12)
    assert terms["reference"] == pytest.approx(0.0, abs=1e-15)
    assert V.held_k2(m, 0.0) == pytest.approx(0.064, rel=1e-12)
    # the whole core's step in place of every C-V term: core d3 = -0.25 gives -0.128
    m.hold_mode = "core"
    m.core_step = [0.0, 0.0, 0.0, -0.25]
    m.cgs = [0.0, 0.0, 2e-15]
    k1, terms = V.held_kernels(m, 0.0)
    assert terms["sum"] == pytest.approx(-0.128, rel=1e-12)
    assert terms["sum_cv"] == pytest.approx(-1.024e-3, rel=1e-12)


def test_hold_slope_term():
    # held v(t + tau(v)) with tau2 = 100 ps/V^2: tau2 v^2 dv/dt = (tau2 / 3) d(v^3)/dt, at 3w
    # j 3w (tau2 / 3) K1^3 = j 1e10 1e-10 0.512 with K1 = 0.8 at every frequency (no load)
    m = model(node(c10=G1, c01=-0.0025, c_load=0.0))
    m.c_gate = 0.0
    m.psf.c_load = 0.0
    m.hold_slope = [0.0, 0.0, 1e-10, 0.0]
    m.hold_mode = "cv_edge_slope"
    k1, terms = V.held_kernels(m, W)
    assert terms["hold_slope"] == pytest.approx(0.512j, rel=1e-12)
    assert terms["sum"] == pytest.approx(0.512j, rel=1e-12)


def test_held_second_order_terms():
    # K2 = 0 (linear chain); +Cgs1 H1^2 - Cx1 (1 + H1)^2 + Cx1h H1^2, over C_H:
    # 1e-3 0.64 - 2e-3 3.24 + 4e-3 0.64 = -3.28e-3
    m = model(node(c10=G1, c01=-0.0025), cgs=(0, 1e-15, 0), cx_track=(0, 2e-15, 0), cx_hold=(0, 4e-15, 0))
    assert V.held_k2(m, 0.0) == pytest.approx(-3.28e-3, rel=1e-9)


def test_held_second_order_with_a_nonlinear_chain():
    # nSF c20 = 0.05 at DC: K2 = c20 U^2 / D = 0.05 0.04 / 0.0125 = 0.16; with the pedestal
    # term +Cgs1 H1^2 / C_H = 1e-3 0.64: 0.16064
    m = model(node(c10=G1, c01=-0.0025, c20=0.05), cgs=(0, 1e-15, 0))
    assert V.held_k2(m, 0.0) == pytest.approx(0.16064, rel=1e-9)


def test_hd3_phase_against_the_fundamental_cube():
    # ideal pSF without load, nSF H1 = 0.8 / (1 + 0.8j): the Cx term over K1^3 is
    # (Cx2 / C_H) [(K1 + 1) / K1]^3 = 1e-3 (2.25 + j)^3, phase 3 atan(1 / 2.25)
    m = model(node(c10=G1, c01=-0.0025), psf=node(c10=1e3, c_load=0.0), cx_track=(0, 0, 1e-15))
    m.c_gate = 0.0
    assert V.hd3_phase_deg(m, W / (2 * math.pi), "cx_track") == pytest.approx(71.88747, abs=1e-4)


def test_track_bandwidth():
    # nSF alone: 12.5 mS into 1 pF, 1.98944 GHz; with the 50 ohm source into 1 pF (pole at
    # 3.18310 GHz) the -3 dB point solves (1 + x^2)(1 + 0.390625 x^2) = 2 in x = f / 1.98944 GHz,
    # x^2 = 0.613408, x = 0.783203
    m = model(node(c10=G1, c01=-0.0025), psf=node(c10=1e3, c_load=0.0))
    m.c_gate = 0.0
    assert V.bandwidth_hz(m) == pytest.approx(1.98944e9, rel=1e-5)
    m.c_gate = 1e-12
    assert V.bandwidth_hz(m) == pytest.approx(0.783203 * 1.98944e9, rel=1e-5)


# ------------------------------------------------------------------------------
# track term and hold-mode term, as the held record is split
# ------------------------------------------------------------------------------
def test_term_against_the_fundamental():
    # K1 = 0.5j, K3 = 0.125, a = 0.2: (a^2 / 4) K3 |K1|^2 / K1^3 = 0.01 0.125 0.25 / (-0.125j) = 0.0025j
    assert V.against_fundamental(0.125, 0.5j, 0.2) == pytest.approx(0.0025j, rel=1e-12)


def test_term_reads_as_the_record_reads_it():
    # y = Re(K1 a e^(jt)) + Re(K3 a^3 / 4 e^(j3t)) with K1 = 0.5j, K3 = 0.125, a = 0.2: bin c is
    # N/2 0.1j, bin 3c is N/2 2.5e-4, and the record's phasor 2.5e-4 / 0.1j (1 / j)^2 = 0.0025j
    n = np.arange(64)
    for start in (0.0, 1.1):
        t = 2 * np.pi * 31 * n / 64 + start
        y = np.real(0.5j * 0.2 * np.exp(1j * t) + 0.125 * 0.2 ** 3 / 4 * np.exp(3j * t))
        assert S.harmonic_phasor(y, 31) == pytest.approx(0.0025j, rel=1e-9)


def quadrature_model():
    # no capacitance: K1 = 0.8 and the track term K3 = -0.4096 (static, c03) at every frequency;
    # the aperture term j w tau2 K1^3 = 0.512j at 1e10 rad/s with tau2 = 100 ps/V^2
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01, c_load=0.0), psf=node(c10=1e3, c_load=0.0))
    m.c_gate = 0.0
    m.hold_slope = [0.0, 0.0, 1e-10, 0.0]
    m.hold_mode = "cv_edge_slope"
    return m


def test_split_terms_size_and_phase():
    # a = 0.1: track (a^2 / 4) (-0.4096 / 0.8) = -1.28e-3, -57.856 dBc at 180 deg;
    # hold-mode 0.0025 0.512j / 0.8 = 1.6e-3j, -55.918 dBc, against the track term 1.6j / -1.28 = -1.25j,
    # -90 deg; held |-1.28e-3 + 1.6e-3j| = 2.0490e-3, so cancel_db = 20 log10(1.28 / 2.0490) = -4.087
    r = V.split_terms(quadrature_model(), 0.1, W / (2 * math.pi))
    assert r["track_hd3_dbc"] == pytest.approx(-57.856, abs=1e-3)
    assert abs(r["track_hd3_deg"]) == pytest.approx(180.0, abs=1e-9)
    assert r["hold_term_dbc"] == pytest.approx(-55.918, abs=1e-3)
    assert r["hold_term_deg"] == pytest.approx(-90.0, abs=1e-9)
    assert r["cancel_db"] == pytest.approx(-4.087, abs=1e-3)
    # the kept sum leaves the aperture term out: no hold-mode term
    assert V.split_terms(quadrature_model(), 0.1, W / (2 * math.pi), "sum_cv")["hold_term_dbc"] < -250


def test_split_terms_agree_with_the_record_split():
    # records of the quadrature model, track read at t and held 1.5 ns later in each period, split
    # by spectrum.hold_terms: the same five figures as the model's own split
    m = quadrature_model()
    w = 2 * math.pi * 31 / 64 * 250e6
    k1, terms = V.held_kernels(m, w)
    track = terms["dynamic_track"] + terms["static_track"]
    n = np.arange(64)

    def record(k3, delay):
        t = 2 * np.pi * 31 * n / 64 + w * delay
        return np.real(k1 * 0.1 * np.exp(1j * t) + k3 * 0.1 ** 3 / 4 * np.exp(3j * t))

    got = S.hold_terms(record(track, 0.0), record(terms["sum"], 1.5e-9), 31, n_expected=64)
    want = V.split_terms(m, 0.1, w / (2 * math.pi))
    for name in ("track_hd3_dbc", "hold_term_dbc", "cancel_db"):
        assert got[name] == pytest.approx(want[name], abs=1e-6)
    for name in ("track_hd3_deg", "hold_term_deg"):
        assert math.cos(math.radians(got[name] - want[name])) == pytest.approx(1.0, abs=1e-9)


def test_hold_term_cancels_the_track_term():
    # Cx with its gate grounded, Cx2h = -0.8 pF/V^2 on C_H = 1 pF: +0.8 H1^3 = 0.4096, equal and
    # opposite to the track term -0.4096, so the held HD3 is zero and the hold-mode term reads
    # at the track term's size (-57.856 dBc) and 180 deg from it
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01), cx_hold=(0, 0, -0.8e-12))
    r = V.split_terms(m, 0.1, 0.0)
    assert r["hold_term_dbc"] == pytest.approx(r["track_hd3_dbc"], abs=1e-9)
    assert r["track_hd3_dbc"] == pytest.approx(-57.856, abs=1e-3)
    assert abs(r["hold_term_deg"]) == pytest.approx(180.0, abs=1e-9)
    assert r["cancel_db"] > 200
    assert V.hd3(m, 0.1, 0.0) < 1e-15


def test_hold_term_that_halves_the_track_term():
    # Cx2h = -0.4 pF/V^2: +0.2048 against -0.4096; hold-mode term (a^2 / 4) 0.2048 / 0.8 = 6.4e-4,
    # -63.876 dBc at 180 deg from the track term, held HD3 halved: cancel_db 6.021
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01), cx_hold=(0, 0, -0.4e-12))
    r = V.split_terms(m, 0.1, 0.0)
    assert r["hold_term_dbc"] == pytest.approx(-63.876, abs=1e-3)
    assert abs(r["hold_term_deg"]) == pytest.approx(180.0, abs=1e-9)
    assert r["cancel_db"] == pytest.approx(6.021, abs=1e-3)


# ------------------------------------------------------------------------------
# harmonics (equation 9), SFDR, noise
# ------------------------------------------------------------------------------
def test_hd3_equation_9_and_sfdr():
    # |K3| / |4 K1| a^2 = 0.4096 / 3.2 0.01 = 1.28e-3, SFDR 57.856 dBc
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01))
    assert V.hd3(m, 0.1, 0.0) == pytest.approx(1.28e-3, rel=1e-9)
    assert V.sfdr_dbc(m, 0.1, 0.0) == pytest.approx(57.8558, abs=1e-3)
    # arrays of amplitude: HD3 goes with a^2
    assert V.hd3(m, np.array([0.05, 0.2]), 0.0) == pytest.approx([3.2e-4, 5.12e-3], rel=1e-9)


def test_hd2_with_mismatch():
    # one side |K2| / |2 K1| a = 0.16 / 1.6 0.1 = 0.01 (c20 = 0.05: H2 = 0.05 0.04 / 0.0125);
    # a mismatch of K2 between the sides of 1 % gives 1e-4, of 10 % 1e-3. The same c20 makes
    # H3 = -2 c20 U H2 / D = -0.256, HD3 8e-4 (61.94 dBc), so SFDR follows HD2 only above it.
    m = model(node(c10=G1, c01=-0.0025, c20=0.05))
    assert V.hd2(m, 0.1, 0.0) == 0.0
    assert V.hd2(m, 0.1, 0.0, mismatch=0.01) == pytest.approx(1e-4, rel=1e-9)
    assert V.sfdr_dbc(m, 0.1, 0.0, mismatch=0.01) == pytest.approx(61.9382, abs=1e-3)
    assert V.sfdr_dbc(m, 0.1, 0.0, mismatch=0.1) == pytest.approx(60.0, abs=1e-6)


def test_ktc_noise():
    # 2 k 300.15 K / 1 pF = 8.28804e-9 V^2, 91.04 uV; with 100 uV of track noise: 135.23 uV
    assert V.ktc_noise_v2(1e-12, 27.0) == pytest.approx(8.28804e-9, rel=1e-5)
    assert V.noise_uv(1e-8, 1e-12, 27.0) == pytest.approx(135.23, abs=0.01)


def test_follower_noise_is_gamma_kt_over_c():
    # one node, white current noise 4kT g into 1 / (G + jwC): kT/C (g / G) per side, here
    # g = G; the integral stops at 20 GHz against a 1.99 GHz pole: (2 / pi) atan(10.05)
    psf = node(c10=1e3, c_load=1.0)
    nsf = V.Follower(**{**node(c10=G1, c01=-0.0025).__dict__, "g_noise": 0.0125})
    m = model(nsf, psf=psf)
    kt_c = 1.380649e-23 * 300.15 / 1e-12
    expected = 2 * kt_c * (2 / math.pi) * math.atan(20e9 / (0.0125 / (2 * math.pi * 1e-12)))
    assert V.follower_noise_v2(m) == pytest.approx(expected, rel=2e-3)


def test_follower_noise_each_path():
    # every node without capacitance, so each density is flat and the trapezoid exact to
    # f_max - 1 MHz = 1 GHz. pSF 20 mS, node 5 mS: H1p 0.8, D 25 mS; nSF H1n 0.8, D 12.5 mS.
    # per 4kT: source 50 (0.8 0.8)^2 = 20.48; pSF 0.03 (0.8 / 0.025)^2 = 30.72;
    # nSF 0.02 / 0.0125^2 = 128; total 179.2, both sides 2 1e9 4kT 179.2
    psf = V.Follower(**{**node(c10=0.02, c01=-0.005, c_load=0.0).__dict__, "g_noise": 0.03})
    nsf = V.Follower(**{**node(c10=G1, c01=-0.0025, c_load=0.0).__dict__, "g_noise": 0.02})
    m = model(nsf, psf=psf)
    m.c_gate = 0.0
    four_kt = 4 * 1.380649e-23 * 300.15
    assert V.follower_noise_v2(m, f_max=1.001e9, points=11) == pytest.approx(2e9 * four_kt * 179.2, rel=1e-9)
    m.psf.g_noise, m.nsf.g_noise = 0.0, 0.0
    assert V.follower_noise_v2(m, f_max=1.001e9, points=11) == pytest.approx(2e9 * four_kt * 20.48, rel=1e-9)
    m.psf.g_noise = 0.03
    assert V.follower_noise_v2(m, f_max=1.001e9, points=11) == pytest.approx(2e9 * four_kt * 51.2, rel=1e-9)


def test_sinad_against_noise():
    # linear chain, K1 = 0.8 at DC: differential peak 2 0.8 0.1 = 0.16 V, power 12.8 mV^2;
    # against 1.28 uV^2 of noise, 40 dB
    m = model(node(c10=G1, c01=-0.0025))
    assert V.sinad_db(m, 0.1, 0.0, 1.28e-6) == pytest.approx(40.0, abs=1e-9)


def test_model_saves_and_loads(tmp_path):
    m = model(node(c10=G1, c01=-0.0025, c03=-0.01), cgs=(1e-15, 2e-15, 3e-15))
    V.save(m, tmp_path / "m.json")
    back = V.load(tmp_path / "m.json")
    assert back == m
    assert V.sfdr_dbc(back, 0.1, 121e6) == pytest.approx(V.sfdr_dbc(m, 0.1, 121e6))
