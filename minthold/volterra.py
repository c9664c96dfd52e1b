# ==============================================================================
# volterra.py  Track and hold error and noise model, Volterra kernels
# ==============================================================================
# Section IV of "An Active Track and Hold Circuit With Linearity Enhancement
# Technique and Its Analysis Using Volterra Series", IEEE Access, 2024, per side
# of the differential circuit. A follower node obeys
#     C dv/dt = F(u, v) + Cgs du/dt,   u = x - v (gate less source),
#     F = sum c_ij u^i v^j,  i + j <= 3,
# which is the reference's equation 3 with the node's own conductance (body
# effect, output conductance of the follower and of its current source) and
# their cross terms added. With c01 = c02 = ... = 0 the kernels below reduce to
# its equations 5 to 8. Angular frequencies w in rad/s, voltages in V.
import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from minthold.spectrum import split_phasors

K_BOLTZMANN = 1.380649e-23


@dataclass
class Follower:
    """One follower node: node-current polynomial, load and gate-source capacitance."""
    c10: float
    c01: float
    c20: float
    c11: float
    c02: float
    c30: float
    c21: float
    c12: float
    c03: float
    c_load: float       # F, node to ground, without the follower's own Cgs
    c_gs: float         # F, gate to source of the follower
    g_noise: float = 0.0  # S, channel-noise transconductance at the node (follower and source)


@dataclass
class Model:
    """The signal path of one side: 50 ohm source, pSF (vgp), nSF (hold node)."""
    r_source: float     # ohm
    c_gate: float       # F, pSF gate with its source held
    c_gate_source: float  # F, pSF gate to source (bootstrapped part of c_gate)
    psf: Follower
    nsf: Follower
    c_h: float          # F, hold node in hold
    cgs: list           # Cgs0, Cgs1, Cgs2, nSF gate grounded (equation 10)
    cx_track: list      # Cx0, Cx1, Cx2 at the track bias (equation 15)
    cx_hold: list       # Cx0, Cx1, Cx2 with its gate grounded in hold
    hold_edge: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # held less track, d0..d3 in V^(1-k)
    core_step: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # the same for the whole core
    stage_step: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # pfollower and core from DC inputs
    hold_slope: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # aperture delay in the level, s/V^k
    hold_mode: str = "cv"  # hold-mode terms in the sum: cv, cv_edge, cv_edge_slope, core (kept) or stage
    temp: float = 27.0  # C
    track: str = "chain"  # track kernels: chain (the followers in cascade) or nodes (coupled, Cx across the sides)
    c_vgp_node: float = 0.0  # F, vgp less the pSF's Cgs, the nSF's gate and the Cx pair (nodes only)
    c_out_node: float = 0.0  # F, hold node in track less the nSF's Cgs and the Cx pair (nodes only)
    q_vgp: list = field(default_factory=lambda: [0.0, 0.0])   # nonlinear charge at vgp: q2 v^2 + q3 v^3 (F/V, F/V^2)
    q_out: list = field(default_factory=lambda: [0.0, 0.0])   # the same at the hold node in track


def save(model, path):
    with open(path, "w") as f:
        json.dump(asdict(model), f, indent=1)


def load(path):
    with open(path) as f:
        d = json.load(f)
    d["psf"] = Follower(**d["psf"])
    d["nsf"] = Follower(**d["nsf"])
    return Model(**d)


# ------------------------------------------------------------------------------
# track mode, one follower (IV.A)
# ------------------------------------------------------------------------------
def loop_gain(f, w):
    """T(jw) = (gm1 + jw Cgs) / (g_node + jw C_H); equation 4 where g_node and Cgs are zero."""
    s = 1j * np.asarray(w, float)
    return (f.c10 + s * f.c_gs) / (-f.c01 + s * f.c_load)


def denominator(f, w):
    """[1 + T(jw)] (jw C_H + g_node): the loop's return difference times the node admittance."""
    s = 1j * np.asarray(w, float)
    return f.c10 - f.c01 + s * (f.c_load + f.c_gs)


def h1(f, w):
    """Equation 5: H1 = T / (1 + T) = (gm1 + jw Cgs) / D(w)."""
    s = 1j * np.asarray(w, float)
    return (f.c10 + s * f.c_gs) / denominator(f, w)


def h2(f, wa, wb):
    """Equation 6, with the v and uv terms: second-order kernel at (wa, wb)."""
    ua, ub = 1 - h1(f, wa), 1 - h1(f, wb)
    va, vb = h1(f, wa), h1(f, wb)
    n2 = f.c20 * ua * ub + f.c11 * (ua * vb + va * ub) / 2 + f.c02 * va * vb
    return n2 / denominator(f, np.asarray(wa) + np.asarray(wb))


def h3(f, w):
    """Equations 7 and 8 at wa = wb = wc = w, with the v terms and their cross terms."""
    u, v = 1 - h1(f, w), h1(f, w)
    k2 = h2(f, w, w)
    n3 = (f.c30 * u ** 3 + f.c21 * u ** 2 * v + f.c12 * u * v ** 2 + f.c03 * v ** 3
          + k2 * (-2 * f.c20 * u + f.c11 * (u - v) + 2 * f.c02 * v))
    return n3 / denominator(f, 3 * np.asarray(w))


# ------------------------------------------------------------------------------
# track mode, the chain: source, pSF, nSF
# ------------------------------------------------------------------------------
def source_transfer(m, w):
    """50 ohm into the pSF gate, whose source follows by H1 of the pSF (linear)."""
    s = 1j * np.asarray(w, float)
    c_in = m.c_gate - m.c_gate_source * h1(m.psf, w)
    return 1 / (1 + s * m.r_source * c_in)


def chain(m, w):
    """Chain kernels from the source voltage: X1, X2 at vgp and K1, K2, K3 at the hold node.

    Cascade of two nodes: K2 = H1n(2w) X2 + H2n(w, w) X1^2,
    K3 = H1n(3w) X3 + 2 H2n(w, 2w) X1 X2 + H3n X1^3.
    """
    w = np.asarray(w, float)
    a = source_transfer(m, w)
    x1 = a * h1(m.psf, w)
    x2 = a ** 2 * h2(m.psf, w, w)
    x3 = a ** 3 * h3(m.psf, w)
    k1 = x1 * h1(m.nsf, w)
    k2 = h1(m.nsf, 2 * w) * x2 + h2(m.nsf, w, w) * x1 ** 2
    k3 = h1(m.nsf, 3 * w) * x3 + 2 * h2(m.nsf, w, 2 * w) * x1 * x2 + h3(m.nsf, w) * x1 ** 3
    return {"x1": x1, "x2": x2, "k1": k1, "k2": k2, "k3": k3}


# ------------------------------------------------------------------------------
# track mode, the coupled nodes: pSF gate, vgp and hold node of one side
# ------------------------------------------------------------------------------
# The cascade above takes vgp as a stiff source for the nSF. Here the three node equations are
# solved together, order by order: Y(w) V_k = I_k, with I_k the currents of the lower orders'
# products. The nSF's Cgs carries the hold node's harmonics back onto vgp, and the Cx pair joins
# vgp to the other side's hold node and the hold node to the other side's vgn. The other side
# carries the odd orders negated and the even ones as they are, so the Cx pair's charge, a
# polynomial in its node-to-gate voltage w = outp - vgn, couples with +1 at odd orders and -1 at
# even ones. Grounded nonlinear charges (junctions and gate-drain parts) sit on vgp and the hold node.
def node_admittance(m, w, parity):
    """Y(w) of [gate, vgp, hold node], currents leaving each node; parity +1 odd orders, -1 even."""
    w = np.asarray(w, float)
    s = 1j * w
    p, n = m.psf, m.nsf
    cx, cgs = m.cx_track[0], n.c_gs
    y = np.zeros(w.shape + (3, 3), complex)
    y[..., 0, 0] = 1 / m.r_source + s * m.c_gate
    y[..., 0, 1] = -s * m.c_gate_source
    y[..., 1, 0] = -p.c10 - s * p.c_gs
    y[..., 1, 1] = p.c10 - p.c01 + s * (p.c_gs + m.c_vgp_node + cgs + cx)
    y[..., 1, 2] = -s * cgs + parity * s * cx
    y[..., 2, 1] = -n.c10 - s * cgs + parity * s * cx
    y[..., 2, 2] = n.c10 - n.c01 + s * (cgs + m.c_out_node + cx)
    return y


def _solve(y, currents):
    return np.linalg.solve(y, np.stack(np.broadcast_arrays(*currents), axis=-1)[..., None])[..., 0]


def _products2(f, u, v):
    return f.c20 * u * u + f.c11 * u * v + f.c02 * v * v


def _products3(f, u1, v1, u2, v2):
    return (f.c30 * u1 ** 3 + f.c21 * u1 ** 2 * v1 + f.c12 * u1 * v1 ** 2 + f.c03 * v1 ** 3
            + 2 * f.c20 * u1 * u2 + f.c11 * (u1 * v2 + u2 * v1) + 2 * f.c02 * v1 * v2)


def nodes(m, w):
    """Kernels of the coupled nodes from the source voltage: X1, X2 at vgp and K1, K2, K3 at the hold node."""
    w = np.asarray(w, float)
    p, n = m.psf, m.nsf
    q2x, q3x = -m.cx_track[1], m.cx_track[2]      # Cx node charge q2x w^2 + q3x w^3 (equation 15 in w)
    (q2p, q3p), (q2n, q3n) = m.q_vgp, m.q_out

    # first order: the source through 50 ohm into the gate node
    g1, x1, v1 = np.moveaxis(_solve(node_admittance(m, w, 1), (1 / m.r_source + 0.0 * w, 0.0 * w, 0.0 * w)), -1, 0)
    w1 = v1 + x1

    # second order at 2w: the Cx charge leaves the hold node and enters vgp (even order, other side alike)
    s2 = 2j * w
    i_vgp = _products2(p, g1 - x1, x1) + s2 * q2x * w1 ** 2 - s2 * q2p * x1 ** 2
    i_out = _products2(n, x1 - v1, v1) - s2 * q2x * w1 ** 2 - s2 * q2n * v1 ** 2
    g2, x2, v2 = np.moveaxis(_solve(node_admittance(m, 2 * w, -1), (0.0 * w, i_vgp, i_out)), -1, 0)
    w2 = v2 - x2

    # third order at 3w: the Cx charge's odd part leaves both nodes alike
    s3 = 3j * w
    q_x3 = q3x * w1 ** 3 + 2 * q2x * w1 * w2
    i_vgp = (_products3(p, g1 - x1, x1, g2 - x2, x2) - s3 * q_x3
             - s3 * (q3p * x1 ** 3 + 2 * q2p * x1 * x2))
    i_out = (_products3(n, x1 - v1, v1, x2 - v2, v2) - s3 * q_x3
             - s3 * (q3n * v1 ** 3 + 2 * q2n * v1 * v2))
    g3, x3, v3 = np.moveaxis(_solve(node_admittance(m, 3 * w, 1), (0.0 * w, i_vgp, i_out)), -1, 0)
    return {"x1": x1, "x2": x2, "k1": v1, "k2": v2, "k3": v3}


def track_kernels(m, w):
    """K1, K3 and vgp's X1 of the track-mode kernels (the model's chain or its coupled nodes)."""
    c = kernels(m, w)
    return c["k1"], c["k3"], c["x1"]


def kernels(m, w):
    """The track kernels as m.track names them."""
    if m.track == "nodes":
        return nodes(m, w)
    if m.track != "chain":
        raise ValueError(f"track kernels {m.track!r}: chain or nodes")
    return chain(m, w)


def static_track(m, w):
    """The DC nonlinearity (body effect, output conductance, cross terms) acting on the
    linear response at w: K3(0) [K1(w) / K1(0)]^3."""
    k1_dc, k3_dc, _ = track_kernels(m, 0.0)
    return k3_dc * (track_kernels(m, w)[0] / k1_dc) ** 3


# ------------------------------------------------------------------------------
# hold mode (IV.B)
# ------------------------------------------------------------------------------
def h3_cgs(m, k1):
    """Equation 13: [Cgs2 / C_H] H1^3, the nSF's gate pulled to ground."""
    return m.cgs[2] / m.c_h * k1 ** 3


def h3_cx(m, k1, x1):
    """Equation 17: [Cx2 / C_H] (1 + H1)^3, the charge Cx stores in track."""
    return m.cx_track[2] / m.c_h * (k1 + x1) ** 3


def h3_cx_hold(m, k1):
    """Cx with its gate grounded by S1: charge sharing as in equations 11 to 13."""
    return m.cx_hold[2] / m.c_h * k1 ** 3


def h3_hold_edge(m, k1):
    """d3 H1^3: the charge the nSF and the cut nCS move at the hold edge, third order in the held level."""
    return m.hold_edge[3] * k1 ** 3


def held_kernels(m, w):
    """Equation 18, K1 and each third-order term of the held value."""
    k1, k3, x1 = track_kernels(m, w)
    k3_static = static_track(m, w)
    terms = {
        "dynamic_track": k3 - k3_static,
        "static_track": k3_static,
        "pedestal_cgs": -h3_cgs(m, k1),
        "cx_track": h3_cx(m, k1, x1),
        "cx_hold": -h3_cx_hold(m, k1),
        "hold_edge": h3_hold_edge(m, k1),
        "core_step": m.core_step[3] * k1 ** 3,
        "stage_step": m.stage_step[3] * k1 ** 3,
        # held v(t + tau(v)): the tau2 v^2 dv/dt part, (1/3) d(v^3)/dt at 3w
        "hold_slope": 1j * np.asarray(w) * m.hold_slope[2] * k1 ** 3,
    }
    track = terms["dynamic_track"] + terms["static_track"]

    # the core's held step split into its C-V charge and what the edges add
    terms["cv_part"] = terms["pedestal_cgs"] + terms["cx_track"] + terms["cx_hold"]
    terms["edge_part"] = terms["core_step"] - terms["cv_part"]

    # equation 18 as the reference writes it, then the additions of each hold mode
    terms["reference"] = track + terms["pedestal_cgs"] + terms["cx_track"]
    terms["sum_cv"] = terms["reference"] + terms["cx_hold"]
    terms["sum_cv_edge"] = terms["sum_cv"] + terms["hold_edge"]
    terms["sum_cv_edge_slope"] = terms["sum_cv_edge"] + terms["hold_slope"]
    terms["sum_core"] = track + terms["core_step"]
    terms["sum_stage"] = track + terms["stage_step"]
    terms["sum"] = terms[f"sum_{m.hold_mode}"]
    return k1, terms


# ------------------------------------------------------------------------------
# harmonics and SFDR against amplitude and frequency
# ------------------------------------------------------------------------------
def hd3(m, amplitude, frequency, term="sum"):
    """Equation 9: HD3 = |K3| / |4 K1| a^2 (a: per-side peak at the source, V; frequency in Hz)."""
    a = np.asarray(amplitude, float)
    k1, terms = held_kernels(m, 2 * math.pi * np.asarray(frequency, float))
    return np.abs(terms[term]) / np.abs(4 * k1) * a ** 2


def hd3_phase_deg(m, frequency, term="sum"):
    """Phase of a third-order term against the fundamental's cube, deg."""
    k1, terms = held_kernels(m, 2 * math.pi * np.asarray(frequency, float))
    return np.degrees(np.angle(terms[term] / k1 ** 3))


def against_fundamental(term, k1, amplitude):
    """A third-order term as spectrum.harmonic_phasor reads it: (a^2 / 4) K3 |K1|^2 / K1^3."""
    return amplitude ** 2 / 4 * term * np.abs(k1) ** 2 / k1 ** 3


def split_terms(m, amplitude, frequency, total="sum"):
    """The held HD3 split as spectrum.hold_terms splits a record: the track term (the track
    kernels, which the output carries just before the hold edge) and the hold-mode term (the
    rest of the sum named by total). Sizes in dBc against the fundamental; the track phase
    against the fundamental's cube, the hold-mode phase against the track term, deg."""
    k1, terms = held_kernels(m, 2 * math.pi * float(frequency))
    track = against_fundamental(terms["dynamic_track"] + terms["static_track"], k1, amplitude)
    held = against_fundamental(terms[total], k1, amplitude)
    return split_phasors(complex(track), complex(held))


def held_k2(m, w):
    """Second-order kernel of one side's held value: track K2 and the C-V terms of equations 12 and 16."""
    c = kernels(m, w)
    k1, x1 = c["k1"], c["x1"]
    if m.hold_mode in ("core", "stage"):
        return c["k2"] + getattr(m, f"{m.hold_mode}_step")[2] * k1 ** 2
    edge = m.hold_edge[2] * k1 ** 2 if m.hold_mode.startswith("cv_edge") else 0.0
    return (c["k2"] + m.cgs[1] / m.c_h * k1 ** 2 - m.cx_track[1] / m.c_h * (k1 + x1) ** 2
            + m.cx_hold[1] / m.c_h * k1 ** 2 + edge)


def hd2(m, amplitude, frequency, mismatch=0.0):
    """HD2 of the differential output: one side's |K2| / |2 K1| a, times the sides' relative
    mismatch of K2 (zero for the symmetric circuit)."""
    a = np.asarray(amplitude, float)
    w = 2 * math.pi * np.asarray(frequency, float)
    return mismatch * np.abs(held_k2(m, w)) / np.abs(2 * kernels(m, w)["k1"]) * a


def sfdr_dbc(m, amplitude, frequency, mismatch=0.0):
    """SFDR of the differential held output, the larger of HD2 and HD3."""
    spur = np.maximum(hd3(m, amplitude, frequency), hd2(m, amplitude, frequency, mismatch))
    return -20 * np.log10(spur)


def gain(m, frequency):
    k1, _ = held_kernels(m, 2 * math.pi * np.asarray(frequency, float))
    return np.abs(k1)


def bandwidth_hz(m, f_low=1e6, f_high=1e12):
    """Track-mode -3 dB frequency of the chain's K1 against its value at DC, Hz."""
    target = abs(kernels(m, 0.0)["k1"]) / math.sqrt(2)
    below = lambda f: abs(kernels(m, 2 * math.pi * f)["k1"]) < target  # noqa: E731
    f = np.geomspace(f_low, f_high, 241)
    first = next((i for i, x in enumerate(f) if below(x)), None)
    if first is None or first == 0:
        raise ValueError(f"K1 does not cross -3 dB once between {f_low:g} and {f_high:g} Hz")

    # bisection in log frequency between the grid points around the crossing
    lo, hi = f[first - 1], f[first]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (lo, mid) if below(mid) else (mid, hi)
    return math.sqrt(lo * hi)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def ktc_noise_v2(c_h, temp_c):
    """kT/C of both hold nodes, differential, V^2."""
    return 2 * K_BOLTZMANN * (temp_c + 273.15) / c_h


def follower_noise_v2(m, gamma=1.0, f_max=20e9, points=4000):
    """Track-mode noise of both sides at the hold node, differential, V^2.

    Channel noise 4kT gamma g_noise at each node (follower and its current source) and
    the 50 ohm source, through the chain, integrated to f_max.
    """
    t = m.temp + 273.15
    f = np.linspace(1e6, f_max, points)
    w = 2 * math.pi * f
    hp, hn = h1(m.psf, w), h1(m.nsf, w)
    a = source_transfer(m, w)
    zp = 1 / denominator(m.psf, w)
    zn = 1 / denominator(m.nsf, w)
    source = 4 * K_BOLTZMANN * t * m.r_source * np.abs(a * hp * hn) ** 2
    psf = 4 * K_BOLTZMANN * t * gamma * m.psf.g_noise * np.abs(zp * hn) ** 2
    nsf = 4 * K_BOLTZMANN * t * gamma * m.nsf.g_noise * np.abs(zn) ** 2
    density = source + psf + nsf
    return 2 * float(np.trapezoid(density, f))


def noise_uv(track_v2, c_h, temp_c):
    """Differential output noise, uV rms: track-mode noise plus kT/C of the hold nodes."""
    return 1e6 * math.sqrt(track_v2 + ktc_noise_v2(c_h, temp_c))


def sinad_db(m, amplitude, frequency, noise_v2, mismatch=0.0):
    """SINAD of the differential held output against noise_v2 (V^2, differential)."""
    a = np.asarray(amplitude, float)
    fund = (2 * gain(m, frequency) * a) ** 2 / 2
    dist = fund * (hd3(m, a, frequency) ** 2 + hd2(m, a, frequency, mismatch) ** 2)
    return 10 * np.log10(fund / (dist + noise_v2))
