# ==============================================================================
# fit.py  Volterra coefficients from ngspice sweeps of the blocks
# ==============================================================================
import math
import os
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

from minthold import volterra


class SweepError(ValueError):
    """A sweep file is missing, empty, garbled or holds a non-finite value."""


F_AC = 121.09375e6      # Hz, admittances and C-V at the sfdr bench's tone
DC_STEP = 0.002         # V, 1-D DC sweeps
DC_SPAN = 0.15          # V, either side of the operating point
GRID_STEP = 0.01        # V, 2-D DC sweeps
GRID_SPAN = 0.1         # V
CV_STEP = 0.01          # V, C-V sweeps
WINDOW = 0.06           # V, fit window for the conductance derivatives
ORDER = 5               # least-squares order behind a third-order Taylor set
GRID_ORDER = 5          # total degree of the 2-D fits
CV_WINDOW = 0.1         # V, fit window of the C-V curves
CV_ORDER = 4

# Device copies: instance of each in its cell file
COPIES = {
    "nsf": ("sfcore", "XMsfp"),
    "ncs": ("sfcore", "XMcsp"),
    "ncut": ("sfcore", "XMctp"),
    "cx": ("sfcore", "XMxp"),
    "psf": ("pfollower", "XMsfp"),
    "pcs": ("pfollower", "XMcsp"),
    "pcut": ("pfollower", "XMswp"),
}


# ------------------------------------------------------------------------------
# operating point and coefficient records
# ------------------------------------------------------------------------------
@dataclass
class OperatingPoint:
    """Track-mode node voltages (common mode) late in track, and the held level."""
    vdd: float
    vin: float          # pSF gate
    vgp: float          # pSF source, nSF gate
    vs: float           # hold node in track
    vgl: float          # nCS gate line in track
    vbp: float          # pCS gate
    vs_hold: float      # hold node late in hold
    temp: float = 27.0


@dataclass
class Coefficients:
    """Fitted coefficients of one corner, SI units, and what each was fitted from."""
    op: OperatingPoint
    nsf: dict           # node current of the nSF in (u, v): {(i, j): A/V^(i+j)}
    ncs: list           # node current of the nCS stack in v, orders 0..3
    psf: dict           # node current of the pSF in (u, v)
    pcs: list           # node current of the pCS stack in v
    gm: list            # nSF d^k id / k! dvgs^k, k = 1..3
    gmb: list           # nSF in vbs
    gds: list           # nSF in vds
    gcs: list           # nCS stack output conductance in vds
    gm_ncs: float       # nCS transconductance (its channel noise)
    gm_pcs: float       # pCS transconductance
    cgs_on: float       # nSF gate-to-source transcapacitance in track
    cgd_on: float       # nSF gate-to-drain
    cgs_p: float        # pSF gate-to-source
    cgg_p: float        # pSF gate
    c_load: float       # hold node in track, without the nSF's own Cgs
    c_load_p: float     # vgp node in track, without the pSF's own Cgs
    g_port: float       # real part of the hold node's admittance in track (check of the fits)
    c_hold: float       # hold node in hold (C_H of the hold-mode terms, and kT/C)
    cgs_hold: list      # Cgs0, Cgs1, Cgs2 (the reference's equation 10), gate grounded
    cx_track: list      # Cx0, Cx1, Cx2 (equation 15) at the track bias
    cx_hold: list       # Cx0, Cx1, Cx2 at the hold bias, gate grounded
    vs_port: float      # hold node from the track port deck (check of the operating point)
    source: dict = field(default_factory=dict)
    hold_edge: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # held less track, in the track level
    core_step: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # the same for sfcore as simulated
    stage_step: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # pfollower and sfcore from DC inputs
    hold_slope: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])  # aperture delay in the track level
    q_vgp: list = field(default_factory=lambda: [0.0, 0.0])   # vgp's nonlinear charge q2, q3 in its level
    q_out: list = field(default_factory=lambda: [0.0, 0.0])   # the hold node's in track


# ------------------------------------------------------------------------------
# device sizes from the cells
# ------------------------------------------------------------------------------
def device_sizes(cells_dir):
    """Model name and size of each copied device, read from its cell (model w= l= ng=)."""
    sizes = {}
    for key, (cell, instance) in COPIES.items():
        path = os.path.join(cells_dir, f"{cell}.sp")
        if not os.path.isfile(path):
            raise SweepError(f"{path}: missing")
        found = [line.split() for line in open(path) if line.split()[:1] == [instance]]
        if len(found) != 1 or len(found[0]) < 6:
            raise SweepError(f"{path}: {len(found)} lines for {instance}, one expected")
        fields = found[0][5:]
        params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
        if not fields[0].startswith("sg13_") or not all(k in params for k in ("w", "l", "ng")):
            raise SweepError(f"{path}: {instance} has no model with w, l and ng: {' '.join(fields)}")
        sizes[key] = f"{fields[0]} w={params['w']} l={params['l']} ng={params['ng']}"
    return sizes


# ------------------------------------------------------------------------------
# reading sweep files
# ------------------------------------------------------------------------------
def read_sweep(path, names):
    """Read a sweep file: a header naming its columns, then rows of numbers; '#' starts a comment line."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing")
    with open(path) as f:
        lines = [s for s in f.read().splitlines() if s.strip() and not s.lstrip().startswith("#")]
    if not lines:
        raise SweepError(f"{path}: empty")
    head = lines[0].split()
    if [h.lower() for h in head] != [n.lower() for n in names]:
        raise SweepError(f"{path}: columns {head}, expected {list(names)}")
    rows = []
    for lineno, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}:{lineno}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(v) for v in fields])
        except ValueError:
            raise SweepError(f"{path}:{lineno}: not a number: {line.strip()!r}") from None
    if len(rows) < 5:
        raise SweepError(f"{path}: {len(rows)} rows, too few to fit")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a non-finite value")
    return data


# ------------------------------------------------------------------------------
# polynomial fits
# ------------------------------------------------------------------------------
def taylor(x, y, x0, window, order=ORDER, terms=4):
    """Taylor coefficients y0, y1, y2, y3 at x0 from a least-squares polynomial in (x - x0)."""
    dx = np.asarray(x, float) - x0
    inside = np.abs(dx) <= window + 1e-12
    if inside.sum() < order + 3:
        raise SweepError(f"{inside.sum()} points within {window} V of {x0:.4f} V, too few for order {order}")
    c = np.polynomial.polynomial.polyfit(dx[inside], np.asarray(y, float)[inside], order)
    return [float(v) for v in c[:terms]]


def taylor2(u, v, z, window, degree=GRID_ORDER):
    """Coefficients {(i, j): c} of z = sum c u^i v^j, i + j <= 3, from a 2-D least-squares fit."""
    u = np.asarray(u, float)
    v = np.asarray(v, float)
    inside = (np.abs(u) <= window + 1e-12) & (np.abs(v) <= window + 1e-12)
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    if inside.sum() < 2 * len(powers):
        raise SweepError(f"{inside.sum()} grid points within {window} V, too few for degree {degree}")
    a = np.array([u[inside] ** i * v[inside] ** j for i, j in powers]).T
    c, *_ = np.linalg.lstsq(a, np.asarray(z, float)[inside], rcond=None)
    return {p: float(x) for p, x in zip(powers, c) if sum(p) <= 3}


def reference_cv(c_incremental, sign):
    """Incremental C-V Taylor set (c0, c1, c2 in the node voltage) to the reference's equation 10.

    Equations 10 to 17 write the charge as C(vgs) times the voltage, so the second-order
    coefficient is c2 / 3 and the first c1 / 2. sign = -1 where the reference's variable
    (vgs) runs against the node voltage.
    """
    c0, c1, c2 = c_incremental[:3]
    return [c0, sign * c1 / 2, c2 / 3]


# ------------------------------------------------------------------------------
# the sweep deck
# ------------------------------------------------------------------------------
def _unrolled_ac(lines_per_point):
    """AC points one after another: ngspice drops loop vectors with each new analysis's plot."""
    out = []
    for lines in lines_per_point:
        out += lines + ["destroy all"]
    return "\n".join(out)


def device_deck(op, header, sizes, corner):
    """Deck of the device copies' DC and AC sweeps; it writes sweep_*.txt in its folder."""
    NSF, NCS, NCUT, CX = sizes["nsf"], sizes["ncs"], sizes["ncut"], sizes["cx"]
    PSF, PCS, PCUT = sizes["psf"], sizes["pcs"], sizes["pcut"]
    g = GRID_SPAN
    k = 2 * math.pi * F_AC
    cv = ['echo "v c_sg_hold c_x" > sweep_cv.txt']
    cv.append(_unrolled_ac(
        [[f"alter vhs dc = {v:.4f}", f"alter vxn dc = {v:.4f}", f"ac lin 1 {F_AC} {F_AC}",
          f"let c1 = imag(i(vhs)) / {k:.9e}", f"let c2 = imag(i(vxn)) / {k:.9e}",
          f'echo "{v:.4f} $&c1 $&c2" >> sweep_cv.txt']
         for v in np.arange(-0.8, 0.8 + CV_STEP / 2, CV_STEP)]))
    cv = "\n".join(cv)
    node = ['echo "l c_vgp c_out" > sweep_node_cv.txt']
    node.append(_unrolled_ac(
        [[f"alter vmg dc = {op.vgp + d:.4f}", f"alter vms dc = {op.vs + d:.4f}", f"alter vog dc = {op.vin + d:.4f}",
          f"alter vos dc = {op.vgp + d:.4f}", f"alter vyd dc = {op.vgp + d:.4f}", f"alter vzd dc = {op.vs + d:.4f}",
          f"ac lin 1 {F_AC} {F_AC}",
          f"let c1 = -imag(i(vmg) + i(vos) + i(vyd)) / {k:.9e}", f"let c2 = -imag(i(vms) + i(vzd)) / {k:.9e}",
          f'echo "{d:.4f} $&c1 $&c2" >> sweep_node_cv.txt']
         for d in np.arange(-DC_SPAN, DC_SPAN + CV_STEP / 2, CV_STEP)]))
    node = "\n".join(node)
    return f"""* model sweeps: device copies, {corner}
.include {header}
.param vgp0={op.vgp:.6f} vs0={op.vs:.6f} vgl0={op.vgl:.6f} vbp0={op.vbp:.6f} vin0={op.vin:.6f} vsh0={op.vs_hold:.6f}

* ---- nSF copy, gate and source on a grid (follower path) ---------------------
Vnd nd 0 {{vdd}}
Vnu nu 0 0
Vns ns 0 {{vs0}}
Eng ng 0 vol='vgp0 - vs0 + v(nu) + v(ns)'
XMn nd ng ns 0 {NSF}
* bulk and drain alone
Vbd bd 0 {{vdd}}
Vbg bg 0 {{vgp0}}
Vbs bs 0 {{vs0}}
Vbb bb 0 0
XMnb bd bg bs bb {NSF}
Vdx dd 0 {{vdd}}
Vdg dg 0 {{vgp0}}
Vds ds 0 {{vs0}}
XMnd dd dg ds 0 {NSF}

* ---- nCS stack copy, gate line at its track level ---------------------------
Vcd cd 0 {{vs0}}
Vcg cg 0 {{vgl0}}
Vct ct 0 {{vdd}}
XMc cd cg cx 0 {NCS}
XMct cx ct 0 0 {NCUT}
* gate swept, for its channel noise
Vkd kd 0 {{vs0}}
Vkg kg 0 {{vgl0}}
XMk kd kg kx 0 {NCS}
XMkt kx ct 0 0 {NCUT}

* ---- pSF copy in its own well, gate and source on a grid ---------------------
Vpu pu 0 0
Vps ps 0 {{vgp0}}
Epg pg 0 vol='vin0 - vgp0 + v(pu) + v(ps)'
XMp 0 pg ps ps {PSF}

* ---- pCS stack copy ----------------------------------------------------------
Vqd qd 0 {{vgp0}}
Vqg qg 0 {{vbp0}}
Vqs qs 0 0
Vqv qv 0 {{vdd}}
XMq qd qg qx qv {PCS}
XMqs qx qs qv qv {PCUT}
Vrd rd 0 {{vgp0}}
Vrg rg 0 {{vbp0}}
XMr rd rg rx qv {PCS}
XMrs rx qs qv qv {PCUT}

* ---- AC copies: nSF and pSF at the operating point ---------------------------
Van ad 0 {{vdd}}
Vag ag 0 dc {{vgp0}} ac 1
Vas as 0 {{vs0}}
XMa ad ag as 0 {NSF}
Vpg2 pg2 0 dc {{vin0}} ac 1
Vps2 ps2 0 {{vgp0}}
XMp2 0 pg2 ps2 ps2 {PSF}

* ---- AC copies: nSF with its gate grounded, Cx -------------------------------
Vhd hd 0 {{vdd}}
Vhg hg 0 dc 0 ac 1
Vhs hs 0 {{vsh0}}
XMh hd hg hs 0 {NSF}
Vxg xg 0 dc 0 ac 1
Vxn xn 0 0
XMx xn xg xn xn {CX}

* ---- AC copies: the node level moved with the gates, AC on every signal terminal ----
Vmd md 0 {{vdd}}
Vmg mg 0 dc {{vgp0}} ac 1
Vms ms 0 dc {{vs0}} ac 1
XMm md mg ms 0 {NSF}
Vog og 0 dc {{vin0}} ac 1
Vos os 0 dc {{vgp0}} ac 1
XMo 0 og os os {PSF}
Vyd yd 0 dc {{vgp0}} ac 1
XMy yd qg yx qv {PCS}
XMys yx qs qv qv {PCUT}
Vzd zd 0 dc {{vs0}} ac 1
XMz zd cg zx 0 {NCS}
XMzt zx ct 0 0 {NCUT}

.control
set wr_singlescale
set wr_vecnames

* ---- conductances ----
dc vnu {-g} {g} {GRID_STEP} vns {op.vs - g:.6f} {op.vs + g:.6f} {GRID_STEP}
let i_nsf = i(vns)
let v_nsf = v(ns)
wrdata sweep_nsf_grid.txt v_nsf i_nsf
dc vbb {-DC_SPAN} {DC_SPAN} {DC_STEP}
let i_nsf_bulk = i(vbs)
wrdata sweep_nsf_bulk.txt i_nsf_bulk
dc vdx {op.vdd - DC_SPAN:.6f} {op.vdd + DC_SPAN:.6f} {DC_STEP}
let i_nsf_drain = i(vds)
wrdata sweep_nsf_drain.txt i_nsf_drain
dc vcd {op.vs - DC_SPAN:.6f} {op.vs + DC_SPAN:.6f} {DC_STEP}
let i_ncs = i(vcd)
wrdata sweep_ncs.txt i_ncs
dc vkg {op.vgl - DC_SPAN:.6f} {op.vgl + DC_SPAN:.6f} {DC_STEP}
let i_ncs_gate = i(vkd)
wrdata sweep_ncs_gate.txt i_ncs_gate
dc vrg {op.vbp - DC_SPAN:.6f} {op.vbp + DC_SPAN:.6f} {DC_STEP}
let i_pcs_gate = i(vrd)
wrdata sweep_pcs_gate.txt i_pcs_gate
dc vpu {-g} {g} {GRID_STEP} vps {op.vgp - g:.6f} {op.vgp + g:.6f} {GRID_STEP}
let i_psf = i(vps)
let v_psf = v(ps)
wrdata sweep_psf_grid.txt v_psf i_psf
dc vqd {op.vgp - DC_SPAN:.6f} {op.vgp + DC_SPAN:.6f} {DC_STEP}
let i_pcs = i(vqd)
wrdata sweep_pcs.txt i_pcs

* ---- capacitances at the operating point ----
ac lin 1 {F_AC} {F_AC}
let cgs_on = imag(i(vas)) / {k:.9e}
let cgd_on = imag(i(van)) / {k:.9e}
let cgs_p = imag(i(vps2)) / {k:.9e}
let cgg_p = -imag(i(vpg2)) / {k:.9e}
echo "cgs_on cgd_on cgs_p cgg_p" > sweep_caps.txt
echo "$&cgs_on $&cgd_on $&cgs_p $&cgg_p" >> sweep_caps.txt
destroy all

* ---- C-V: nSF with its gate grounded, Cx ----
{cv}

* ---- C-V: vgp and the hold node, the level moved with u fixed ----
{node}
.endc
.end
"""


def port_deck(op, header, netlist, includes, corner):
    """Deck of the block ports (sfcore as simulated, pfollower); it writes port_*.txt."""
    k = 2 * math.pi * F_AC
    inc = "".join(f".include {p}\n" for p in includes)
    hold = ['echo "v c_hold" > port_hold.txt', "alter ihp acmag = 1"]
    hold.append(_unrolled_ac(
        [[f"alter vhl dc = {v:.6f}", f"ac lin 1 {F_AC} {F_AC}",
          f"let c3 = imag(1 / v(houtp)) / {k:.9e}", f'echo "{v:.6f} $&c3" >> port_hold.txt']
         for v in op.vs_hold + np.arange(-0.15, 0.15 + CV_STEP / 2, CV_STEP)]))
    hold = "\n".join(hold)
    return f"""* model sweeps: block ports, {corner}
.include {header}
.include {netlist}
{inc}.param vgp0={op.vgp:.6f} vgl0={op.vgl:.6f} vbp0={op.vbp:.6f} vin0={op.vin:.6f} vsh0={op.vs_hold:.6f}
Vdd vdd 0 {{vdd}}
Vtk park 0 {{vdd/4}}
Vzero zero 0 0
Vone one 0 {{vdd}}

* ---- hold node in track: sfcore with its gates held, bench loads, amux off ----
Vtg tgp 0 {{vgp0}}
Vtb tbn 0 {{vgl0}}
Xtrack vdd 0 tgp tgp toutp toutn tbn zero one sfcore
Xtmux vdd 0 toutp park zero typ amux
Xtwp toutp 0 cparasitic c=5f
Xtwn toutn 0 cparasitic c=5f
Ctl toutp 0 0.2p
Ctn toutn 0 0.2p
Itp 0 toutp dc 0 ac 1

* ---- hold node in hold: gates grounded, kick high, level set through 100 kohm ----
Vhl hl 0 {{vsh0}}
Rhp hl houtp 100k
Rhn hl houtn 100k
Xhold vdd 0 zero zero houtp houtn tbn one zero sfcore
Xhmux vdd 0 houtp park zero hyp amux
Xhwp houtp 0 cparasitic c=5f
Xhwn houtn 0 cparasitic c=5f
Chl houtp 0 0.2p
Chn houtn 0 0.2p
Ihp 0 houtp dc 0 ac 0

* ---- vgp in track: pfollower and sfcore, differential drive ----
Vgi gi 0 {{vin0}}
Rgp gi ginp 50
Rgn gi ginn 50
Vgb gbp 0 {{vbp0}}
Xgpf vdd 0 ginp ginn ggp ggn gbp zero pfollower
Xgsf vdd 0 ggp ggn goutp goutn tbn zero one sfcore
Xgwp goutp 0 cparasitic c=5f
Xgwn goutn 0 cparasitic c=5f
Cgl goutp 0 0.2p
Cgn goutn 0 0.2p
Igp 0 ggp dc 0 ac 0
Ign ggn 0 dc 0 ac 0

.control
op
let vs_port = v(toutp)
let vgp_port = v(ggp)
echo "vs_port vgp_port" > port_op.txt
echo "$&vs_port $&vgp_port" >> port_op.txt
ac lin 1 {F_AC} {F_AC}
let y_track = 1 / v(toutp)
let c_track = imag(y_track) / {k:.9e}
let g_track = real(y_track)
echo "c_track g_track" > port_track.txt
echo "$&c_track $&g_track" >> port_track.txt
destroy all
alter itp acmag = 0
alter igp acmag = 1
alter ign acmag = 1
ac lin 1 {F_AC} {F_AC}
let c_vgp = imag(1 / v(ggp)) / {k:.9e}
echo "c_vgp" > port_vgp.txt
echo "$&c_vgp" >> port_vgp.txt
destroy all
alter igp acmag = 0
alter ign acmag = 0
{hold}
.endc
.end
"""


def hold_node_deck(header, netlist, includes, level, loads, corner):
    """Deck of the hold node's capacitance with sfcore in hold, its level set through 100 kohm.

    loads: SPICE lines that load outp and outn as the calling bench does. Writes hold_node.txt.
    """
    k = 2 * math.pi * F_AC
    inc = "".join(f".include {p}\n" for p in includes)
    return f"""* hold node capacitance, sfcore in hold, {corner}
.include {header}
.include {netlist}
{inc}Vdd vdd 0 {{vdd}}
Vone one 0 {{vdd}}
Vzero zero 0 0
Vbn vbn 0 0.45
Vl level 0 {level:.6f}
Rp level outp 100k
Rn level outn 100k
Xhold vdd 0 zero zero outp outn vbn one zero sfcore
{loads}
Ip 0 outp dc 0 ac 1
.control
ac lin 1 {F_AC} {F_AC}
let c_hold = imag(1 / v(outp)) / {k:.9e}
echo "c_hold" > hold_node.txt
echo "$&c_hold" >> hold_node.txt
.endc
.end
"""


EDGE_BEFORE = 0.6e-9    # s, track before the hold edge in the edge copies (the copies start from their DC state)
EDGE_AFTER = 1.9e-9     # s, to the end of the late read
EDGE_STEP = 10e-12      # s, PWL step of the recorded gate lines
EDGE_MAX_STEP = 10e-12  # s, the sfdr record's own time step limit
EDGE_LEVELS = np.arange(-0.12, 0.12 + 1e-9, 0.02)   # V, gate offsets of the copies
EDGE_WINDOW = 0.1       # V, fit window in the track level
EDGE_ORDER = 4


EDGE_NAMES = ("m_vgcm", "m_vgl", "m_ncut", "m_hold", "m_pcut", "m_vbp")


def edge_waveforms(path, t_first, period, count, names=EDGE_NAMES):
    """Gate lines about the hold edges of a clocked record, averaged over count edges.

    path: wrdata file with columns time and names (nSF gate common mode, nCS gate line, ncut,
    hold). Returns the time from the window's start and the waveforms on an EDGE_STEP grid.
    """
    data = read_sweep(path, ["time", *names])
    t = np.arange(-EDGE_BEFORE, EDGE_AFTER + EDGE_STEP / 2, EDGE_STEP)
    if t_first - EDGE_BEFORE < data[0, 0] or t_first + (count - 1) * period + EDGE_AFTER > data[-1, 0]:
        raise SweepError(f"{path}: the record does not cover {count} hold edges from {t_first:g} s")
    waves = np.zeros((len(names), t.size))
    for k in range(count):
        for j in range(len(names)):
            waves[j] += np.interp(t_first + k * period + t, data[:, 0], data[:, j + 1]) / count
    return t + EDGE_BEFORE, waves


def _pwl(name, node, t, v):
    points = [f"{a:.4e} {b:.6f}" for a, b in zip(t, v)]
    rows = ["+ " + " ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "\n".join([f"{name} {node} 0 pwl("] + rows + ["+ )"])


def hold_edge_deck(header, sizes, corner, t, waves, c_node):
    """Deck of the hold-edge copies: nSF and nCS stack on a floating node of c_node, gate lines from
    the clocked record, the nSF gate offset by each of EDGE_LEVELS; it writes hold_edge.txt."""
    NSF, NCS, NCUT = sizes["nsf"], sizes["ncs"], sizes["ncut"]
    vg0 = float(np.mean(waves[0][(t > EDGE_BEFORE - 0.4e-9) & (t < EDGE_BEFORE - 0.05e-9)]))
    lines = [f"* hold-edge copies, {corner}", f".include {header}", ".options reltol=1e-5",
             "Vdd dd 0 {vdd}", _pwl("Vgr", "grec", t, waves[0]), _pwl("Vgl", "glr", t, waves[1]),
             _pwl("Vnc", "ncr", t, waves[2])]
    for k, dv in enumerate(EDGE_LEVELS):
        lines += [f"Eg{k} g{k} 0 grec 0 {1 + dv / vg0:.9f}",
                  f"XMn{k} dd g{k} s{k} 0 {NSF}",
                  f"XMc{k} s{k} glr x{k} 0 {NCS}",
                  f"XMt{k} x{k} ncr 0 0 {NCUT}",
                  f"C{k} s{k} 0 {c_node:.6e}"]
    tr = (EDGE_BEFORE - 0.3e-9, EDGE_BEFORE - 0.05e-9)
    hd = (EDGE_BEFORE + 1.5e-9, EDGE_BEFORE + 1.9e-9)
    # echo prints six digits, so the step is written on its own rather than the held level
    control = [".control", f"tran 2p {t[-1]:.4e} 0 {EDGE_MAX_STEP:.0e}", 'echo "vg v_track v_step" > hold_edge.txt']
    for k, dv in enumerate(EDGE_LEVELS):
        control += [f"meas tran vt{k} avg v(s{k}) from={tr[0]:.4e} to={tr[1]:.4e}",
                    f"meas tran vh{k} avg v(s{k}) from={hd[0]:.4e} to={hd[1]:.4e}",
                    f"let vd{k} = vh{k} - vt{k}",
                    f'echo "{vg0 + dv:.6f} $&vt{k} $&vd{k}" >> hold_edge.txt']
    return "\n".join(lines + control + [".endc", ".end", ""])


CORE_LEVELS = np.arange(-0.09, 0.09 + 1e-9, 0.03)   # V, differential gate offset of each core copy, per side
STAGE_LEVELS = np.arange(-0.1125, 0.1125 + 1e-9, 0.0375)  # V, input offset of each pfollower and sfcore copy, a side


def _core_copy(k):
    """sfcore copy k on gates gp{k}, gn{k} with the sfdr bench's loads on op{k}, on{k}."""
    return [f"X{k} vdd 0 gp{k} gn{k} op{k} on{k} vbn hor ncr sfcore",
            f"Xmp{k} vdd 0 op{k} park zero yp{k} amux",
            f"Xmn{k} vdd 0 on{k} park zero yn{k} amux",
            f"Xwp{k} op{k} 0 cparasitic c=5f", f"Xwn{k} on{k} 0 cparasitic c=5f",
            f"Clp{k} op{k} 0 0.2p", f"Cln{k} on{k} 0 0.2p"]


def _held_steps(t, levels, name):
    """Control lines: late-hold less late-track difference of each copy's outputs, written to name."""
    tr = (EDGE_BEFORE - 0.3e-9, EDGE_BEFORE - 0.05e-9)
    hd = (EDGE_BEFORE + 1.5e-9, EDGE_BEFORE + 1.9e-9)
    control = [".control", f"tran 2p {t[-1]:.4e} 0 {EDGE_MAX_STEP:.0e}", f'echo "vg vd_track vd_step" > {name}']
    for k, dv in enumerate(levels):
        control += [f"let d{k} = v(op{k}) - v(on{k})",
                    f"meas tran vt{k} avg d{k} from={tr[0]:.4e} to={tr[1]:.4e}",
                    f"meas tran vh{k} avg d{k} from={hd[0]:.4e} to={hd[1]:.4e}",
                    f"let vs{k} = vh{k} - vt{k}",
                    f'echo "{dv:.6f} $&vt{k} $&vs{k}" >> {name}']
    return control + [".endc", ".end", ""]


def _block_header(title, header, netlist, includes, vbn, t, waves):
    return [title, f".include {header}", f".include {netlist}", *[f".include {p}" for p in includes],
            ".options reltol=1e-5", "Vdd vdd 0 {vdd}", "Vzero zero 0 0", "Vpark park 0 {vdd/4}",
            f"Vbn vbn 0 {vbn:.6f}", _pwl("Vnc", "ncr", t, waves[2]), _pwl("Vho", "hor", t, waves[3])]


def core_edge_deck(header, netlist, includes, corner, t, waves, vbn):
    """Deck of sfcore copies as simulated, gates from the record's common mode offset differentially by
    CORE_LEVELS, hold and ncut from the record, the sfdr bench's loads; it writes core_edge.txt."""
    vg0 = float(np.mean(waves[0][(t > EDGE_BEFORE - 0.4e-9) & (t < EDGE_BEFORE - 0.05e-9)]))
    lines = _block_header(f"* sfcore copies at the hold edge, {corner}", header, netlist, includes, vbn, t, waves)
    lines.append(_pwl("Vgr", "grec", t, waves[0]))
    for k, dv in enumerate(CORE_LEVELS):
        lines += [f"Egp{k} gp{k} 0 grec 0 {1 + dv / vg0:.9f}", f"Egn{k} gn{k} 0 grec 0 {1 - dv / vg0:.9f}"]
        lines += _core_copy(k)
    return "\n".join(lines + _held_steps(t, CORE_LEVELS, "core_edge.txt"))


def stage_edge_deck(header, netlist, includes, corner, t, waves, op):
    """Deck of pfollower and sfcore copies from DC input levels through 50 ohm, vin0 offset differentially
    by STAGE_LEVELS, with hold, pcut, ncut and vbp from the record and the sfdr bench's loads: S1 pulls vgp
    down against the pCS as it does in the record; it writes stage_edge.txt."""
    lines = _block_header(f"* pfollower and sfcore copies at the hold edge, {corner}", header, netlist, includes,
                          op.vgl, t, waves)
    lines += [_pwl("Vpc", "pcr", t, waves[4]), _pwl("Vbp", "vbpr", t, waves[5])]
    for k, dv in enumerate(STAGE_LEVELS):
        lines += [f"Vip{k} sp{k} 0 {op.vin + dv:.6f}", f"Vin{k} sn{k} 0 {op.vin - dv:.6f}",
                  f"Rip{k} sp{k} ip{k} 50", f"Rin{k} sn{k} in{k} 50",
                  f"Xp{k} vdd 0 ip{k} in{k} gp{k} gn{k} vbpr pcr pfollower"]
        lines += _core_copy(k)
    return "\n".join(lines + _held_steps(t, STAGE_LEVELS, "stage_edge.txt"))


def fit_core_edge(path):
    """Per-side held step in the per-side track level from the differential copies: [0, d1, 0, d3].

    The differential step is d1 vd + (d3 / 4) vd^3 for a per-side step d1 v + d3 v^3 with vd = 2 v.
    """
    data = read_sweep(path, ["vg", "vd_track", "vd_step"])
    c = taylor(data[:, 1], data[:, 2], 0.0, 2 * EDGE_WINDOW, EDGE_ORDER, 4)
    return [0.0, c[1], 0.0, 4 * c[3]]


EDGE_SLOPE = 50e6       # V/s, gate slope into the hold edge (peak slope at 121 MHz is about 66 mV/ns)


def hold_slope_deck(header, sizes, corner, t, waves, c_node):
    """The hold-edge copies with the gate ramping at +-EDGE_SLOPE into the edge; it writes hold_slope.txt."""
    NSF, NCS, NCUT = sizes["nsf"], sizes["ncs"], sizes["ncut"]
    vg0 = float(np.mean(waves[0][(t > EDGE_BEFORE - 0.4e-9) & (t < EDGE_BEFORE - 0.05e-9)]))
    lines = [f"* hold-edge copies with a gate slope, {corner}", f".include {header}", ".options reltol=1e-5",
             "Vdd dd 0 {vdd}", _pwl("Vgr", "grec", t, waves[0]), _pwl("Vgl", "glr", t, waves[1]),
             _pwl("Vnc", "ncr", t, waves[2])]
    copies = [(k, dv, sign) for k, (dv, sign) in enumerate((dv, sign) for dv in EDGE_LEVELS for sign in (1, -1))]
    for k, dv, sign in copies:
        ramp = f"{dv:.6f} + {sign * EDGE_SLOPE:.6e} * (time - {EDGE_BEFORE:.4e})"
        lines += [f"Bg{k} g{k} 0 v = v(grec) * (1 + ({ramp}) / {vg0:.6f})",
                  f"XMn{k} dd g{k} s{k} 0 {NSF}",
                  f"XMc{k} s{k} glr x{k} 0 {NCS}",
                  f"XMt{k} x{k} ncr 0 0 {NCUT}",
                  f"C{k} s{k} 0 {c_node:.6e}"]
    ta, tb = EDGE_BEFORE - 0.3e-9, EDGE_BEFORE - 0.05e-9
    hd = (EDGE_BEFORE + 1.5e-9, EDGE_BEFORE + 1.9e-9)
    control = [".control", f"tran 2p {t[-1]:.4e} 0 {EDGE_MAX_STEP:.0e}", 'echo "vg slope v_track v_step" > hold_slope.txt']
    for k, dv, sign in copies:
        control += [f"meas tran va{k} find v(s{k}) at={ta:.4e}",
                    f"meas tran vb{k} find v(s{k}) at={tb:.4e}",
                    f"meas tran vh{k} avg v(s{k}) from={hd[0]:.4e} to={hd[1]:.4e}",
                    f"let sl{k} = (vb{k} - va{k}) / {tb - ta:.4e}",
                    f"let vd{k} = vh{k} - vb{k}",
                    f'echo "{vg0 + dv:.6f} $&sl{k} $&vb{k} $&vd{k}" >> hold_slope.txt']
    return "\n".join(lines + control + [".endc", ".end", ""])


def fit_hold_slope(path):
    """Aperture delay in the track level, [t0, t1, t2, t3] in s/V^k: the step's change with the node's slope
    at each level, (step+ - step-) / (slope+ - slope-)."""
    data = read_sweep(path, ["vg", "slope", "v_track", "v_step"])
    up, down = data[0::2], data[1::2]
    tau = (up[:, 3] - down[:, 3]) / (up[:, 1] - down[:, 1])
    level = (up[:, 2] + down[:, 2]) / 2
    mid = len(level) // 2
    return taylor(level - level[mid], tau, 0.0, EDGE_WINDOW, EDGE_ORDER, 4)


def fit_hold_edge(path):
    """Held less track level (the step) in the track level about the middle copy: [d0, d1, d2, d3]."""
    data = read_sweep(path, ["vg", "v_track", "v_step"])
    mid = len(data) // 2
    return taylor(data[:, 1] - data[mid, 1], data[:, 2], 0.0, EDGE_WINDOW, EDGE_ORDER, 4)


def run_ngspice(deck_path, log_path):
    """Run one deck in its folder; raise when ngspice fails or reports an error."""
    folder = os.path.dirname(os.path.abspath(deck_path))
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=folder,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(log_path, "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise SweepError(f"ngspice failed on {deck_path} (exit {p.returncode}); see {log_path}")
    return log


# ------------------------------------------------------------------------------
# fitting one corner
# ------------------------------------------------------------------------------
def _node_current(grid, x0, window, what):
    """2-D fit of a follower's node current; columns: u (gate less source), source, current."""
    c = taylor2(grid[:, 0], grid[:, 1] - x0, grid[:, 2], window)
    if what == "nsf" and not c[(1, 0)] > 0:
        raise SweepError(f"the nSF copy has no transconductance at the operating point: {c[(1, 0)]}")
    return c


def fit_folder(folder, op):
    """Coefficients from the sweep files that sweep_deck's deck wrote in folder."""
    p = lambda name: os.path.join(folder, name)  # noqa: E731
    grid_n = read_sweep(p("sweep_nsf_grid.txt"), ["v-sweep", "v_nsf", "i_nsf"])
    bulk = read_sweep(p("sweep_nsf_bulk.txt"), ["v-sweep", "i_nsf_bulk"])
    drain = read_sweep(p("sweep_nsf_drain.txt"), ["v-sweep", "i_nsf_drain"])
    ncs = read_sweep(p("sweep_ncs.txt"), ["v-sweep", "i_ncs"])
    grid_p = read_sweep(p("sweep_psf_grid.txt"), ["v-sweep", "v_psf", "i_psf"])
    pcs = read_sweep(p("sweep_pcs.txt"), ["v-sweep", "i_pcs"])
    ncs_gate = read_sweep(p("sweep_ncs_gate.txt"), ["v-sweep", "i_ncs_gate"])
    pcs_gate = read_sweep(p("sweep_pcs_gate.txt"), ["v-sweep", "i_pcs_gate"])
    caps = read_sweep_row(p("sweep_caps.txt"), ["cgs_on", "cgd_on", "cgs_p", "cgg_p"])
    cv = read_sweep(p("sweep_cv.txt"), ["v", "c_sg_hold", "c_x"])
    node_cv = read_sweep(p("sweep_node_cv.txt"), ["l", "c_vgp", "c_out"])
    ports = read_sweep_row(p("port_op.txt"), ["vs_port", "vgp_port"])
    c_track, g_track = read_sweep_row(p("port_track.txt"), ["c_track", "g_track"])
    vgp_port = read_sweep_row(p("port_vgp.txt"), ["c_vgp"])
    hold = read_sweep(p("port_hold.txt"), ["v", "c_hold"])

    nsf = _node_current(grid_n, op.vs, GRID_SPAN, "nsf")
    psf = _node_current(grid_p, op.vgp, GRID_SPAN, "psf")
    gm = [nsf[(k, 0)] for k in (1, 2, 3)]
    gmb = taylor(bulk[:, 0], bulk[:, 1], 0.0, WINDOW)[1:]
    gds = taylor(drain[:, 0], drain[:, 1], op.vdd, WINDOW)[1:]
    ncs_c = taylor(ncs[:, 0], ncs[:, 1], op.vs, WINDOW)
    pcs_c = taylor(pcs[:, 0], pcs[:, 1], op.vgp, WINDOW)
    gcs = [-c for c in ncs_c[1:]]
    gm_ncs = abs(taylor(ncs_gate[:, 0], ncs_gate[:, 1], op.vgl, WINDOW)[1])
    gm_pcs = abs(taylor(pcs_gate[:, 0], pcs_gate[:, 1], op.vbp, WINDOW)[1])

    cgs_on, cgd_on, cgs_p, cgg_p = caps
    c_hold = taylor(hold[:, 0], hold[:, 1], op.vs_hold, CV_WINDOW, CV_ORDER, 1)[0]

    # C-V: the nSF's source with its gate grounded (w = vs), Cx with w = node - gate
    c_sg = taylor(cv[:, 0], cv[:, 1], op.vs_hold, CV_WINDOW, CV_ORDER, 3)
    cx_t = taylor(cv[:, 0], cv[:, 2], op.vs - op.vgp, CV_WINDOW, CV_ORDER, 3)
    cx_h = taylor(cv[:, 0], cv[:, 2], op.vs_hold, CV_WINDOW, CV_ORDER, 3)
    # vgp and the hold node in their level: charge q2 v^2 + q3 v^3 from C = c0 + c1 v + c2 v^2
    c_vgp = taylor(node_cv[:, 0], node_cv[:, 1], 0.0, CV_WINDOW, CV_ORDER, 3)
    c_out = taylor(node_cv[:, 0], node_cv[:, 2], 0.0, CV_WINDOW, CV_ORDER, 3)
    for name, value in (("C_H", c_hold), ("Cgs0", c_sg[0]), ("Cx0", cx_t[0]), ("load", c_track - cgs_on),
                        ("vgp node", c_vgp[0]), ("hold node", c_out[0])):
        if not value > 0:
            raise SweepError(f"{name} is not positive: {value}")

    return Coefficients(
        op=op, nsf=nsf, ncs=ncs_c, psf=psf, pcs=pcs_c, gm=gm, gmb=gmb, gds=gds, gcs=gcs,
        gm_ncs=gm_ncs, gm_pcs=gm_pcs,
        cgs_on=cgs_on, cgd_on=cgd_on, cgs_p=cgs_p, cgg_p=cgg_p,
        c_load=c_track - cgs_on, c_load_p=vgp_port[0] - cgs_p, g_port=g_track,
        c_hold=c_hold,
        cgs_hold=reference_cv(c_sg, -1),
        cx_track=reference_cv(cx_t, -1),
        cx_hold=reference_cv(cx_h, -1),
        vs_port=ports[0],
        q_vgp=[c_vgp[1] / 2, c_vgp[2] / 3],
        q_out=[c_out[1] / 2, c_out[2] / 3],
        source=SOURCES)


def follower(node, source, c_load, c_gs, g_noise):
    """volterra.Follower from a follower's grid fit and its current source's Taylor set."""
    c = dict(node)
    for j in (1, 2, 3):
        c[(0, j)] = c.get((0, j), 0.0) + source[j]
    names = {(1, 0): "c10", (0, 1): "c01", (2, 0): "c20", (1, 1): "c11", (0, 2): "c02",
             (3, 0): "c30", (2, 1): "c21", (1, 2): "c12", (0, 3): "c03"}
    return volterra.Follower(**{n: c[k] for k, n in names.items()}, c_load=c_load, c_gs=c_gs, g_noise=g_noise)


HOLD_MODE = "core"      # the hold-mode term of the kept model (volterra.Model.hold_mode)


TRACK = "nodes"         # the track kernels of the kept model (volterra.Model.track)


def node_loads(coef):
    """vgp's and the hold node's capacitance less what the coupled nodes write out: the ports measure
    the nSF's Cgs bootstrapped by its H1 and the Cx pair as driven by both sides, at F_AC."""
    nsf = follower(coef.nsf, coef.ncs, coef.c_load, coef.cgs_on, 0.0)
    h = complex(volterra.h1(nsf, 2 * math.pi * F_AC)).real
    cx = coef.cx_track[0]
    return coef.c_load_p - coef.cgs_on * (1 - h) - cx * (1 + h), coef.c_load - cx


def model(coef):
    """The volterra.Model of one corner."""
    c_vgp_node, c_out_node = node_loads(coef)
    return volterra.Model(
        r_source=50.0, c_gate=coef.cgg_p, c_gate_source=coef.cgs_p,
        psf=follower(coef.psf, coef.pcs, coef.c_load_p, coef.cgs_p, coef.psf[(1, 0)] + coef.gm_pcs),
        nsf=follower(coef.nsf, coef.ncs, coef.c_load, coef.cgs_on, coef.nsf[(1, 0)] + coef.gm_ncs),
        c_h=coef.c_hold, cgs=coef.cgs_hold, cx_track=coef.cx_track, cx_hold=coef.cx_hold,
        hold_edge=list(coef.hold_edge), core_step=list(coef.core_step), hold_slope=list(coef.hold_slope),
        stage_step=list(coef.stage_step),
        hold_mode=HOLD_MODE,
        temp=coef.op.temp,
        track=TRACK, c_vgp_node=c_vgp_node, c_out_node=c_out_node,
        q_vgp=list(coef.q_vgp), q_out=list(coef.q_out))


# ------------------------------------------------------------------------------
# the model's terms against the transistors'
# ------------------------------------------------------------------------------
def phase_difference_deg(a, b):
    """a less b, wrapped to (-180, 180] deg."""
    d = (a - b) % 360.0
    return d - 360.0 if d > 180.0 else d


def term_errors(model_terms, transistor_terms):
    """Track and hold-mode errors of volterra.split_terms against spectrum.hold_terms."""
    return {
        "track_error_db": abs(model_terms["track_hd3_dbc"] - transistor_terms["track_hd3_dbc"]),
        "track_phase_error_deg": phase_difference_deg(model_terms["track_hd3_deg"], transistor_terms["track_hd3_deg"]),
        "hold_term_error_db": abs(model_terms["hold_term_dbc"] - transistor_terms["hold_term_dbc"]),
        "hold_phase_error_deg": phase_difference_deg(model_terms["hold_term_deg"], transistor_terms["hold_term_deg"]),
    }


def hold_term_miss_db(model_terms, transistor_terms):
    """The model's hold-mode term less the transistors', as phasors against each one's track term,
    over the transistors' term, dB: size and phase in one figure (-6 dB is half the term missed)."""
    phasor = lambda t: 10 ** (t["hold_term_dbc"] / 20) * np.exp(1j * np.radians(t["hold_term_deg"]))  # noqa: E731
    miss = abs(phasor(model_terms) - phasor(transistor_terms)) / abs(phasor(transistor_terms))
    return 20 * math.log10(max(miss, 1e-15))


def closest_variant(misses):
    """The hold-mode variant whose term misses the transistors' least: {name: miss in dB} to its name."""
    if not misses or not all(math.isfinite(v) for v in misses.values()):
        raise ValueError(f"no finite misses to choose from: {misses}")
    return min(misses, key=misses.get)


def read_sweep_row(path, names):
    """A sweep file of one row (an operating point or one AC point)."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: missing")
    with open(path) as f:
        lines = [s for s in f.read().splitlines() if s.strip()]
    if len(lines) != 2 or [h.lower() for h in lines[0].split()] != [n.lower() for n in names]:
        raise SweepError(f"{path}: expected a header {names} and one row")
    try:
        row = [float(v) for v in lines[1].split()]
    except ValueError:
        raise SweepError(f"{path}: not a number: {lines[1]!r}") from None
    if len(row) != len(names) or not all(math.isfinite(v) for v in row):
        raise SweepError(f"{path}: {len(row)} finite values, {len(names)} expected")
    return row


# what each coefficient is fitted from, printed beside it by the model bench
SOURCES = {
    "nsf": f"nSF copy, gate and source on a {GRID_STEP * 1e3:.0f} mV grid within {GRID_SPAN} V of the "
           f"track point, drain vdd, bulk 0; degree-{GRID_ORDER} fit in (vgs, vs), terms to third order",
    "gm": "the (vgs) terms of the nSF grid fit",
    "gmb": f"nSF copy, bulk swept within {WINDOW} V of 0, order-{ORDER} fit",
    "gds": f"nSF copy, drain swept within {WINDOW} V of vdd, order-{ORDER} fit",
    "ncs": f"nCS and cut-switch copies, drain swept within {WINDOW} V of the hold node's track level, "
           f"gate at the gate line's track level, order-{ORDER} fit",
    "psf": f"pSF copy in its own well, gate and source on a {GRID_STEP * 1e3:.0f} mV grid within "
           f"{GRID_SPAN} V of the track point, degree-{GRID_ORDER} fit",
    "pcs": f"pCS and cut-switch copies, drain swept within {WINDOW} V of vgp, gate at vbp, order-{ORDER} fit",
    "gm_ncs": f"nCS and cut-switch copies, gate swept within {WINDOW} V of the gate line's track level",
    "gm_pcs": f"pCS and cut-switch copies, gate swept within {WINDOW} V of vbp",
    "cgs_on": f"nSF copy at the track point, AC on the gate at {F_AC / 1e6:.2f} MHz, source current",
    "cgd_on": "the same run, drain current",
    "cgs_p": "pSF copy at the track point, AC on the gate, source current",
    "c_load": "sfcore port outp in track (gates held at the track point, bench loads, amux off), "
              "imaginary admittance less cgs_on",
    "c_load_p": "pfollower and sfcore port vgp in track, differential AC drive, less cgs_p",
    "c_hold": f"sfcore port outp in hold (gates grounded, kick high), level swept through 100 kohm, "
              f"order-{CV_ORDER} fit within {CV_WINDOW} V of the late-hold level",
    "cgs_hold": f"nSF copy with its gate grounded, source swept, AC gate-to-source; order-{CV_ORDER} "
                f"fit within {CV_WINDOW} V of the late-hold level; equation 10 (charge over voltage)",
    "cx_track": f"Cx copy, node-to-gate voltage swept, AC; order-{CV_ORDER} fit within {CV_WINDOW} V of "
                "the track bias (hold node less vgn); equation 15",
    "cx_hold": "the same sweep at the hold bias (gate grounded, hold node at its late-hold level)",
    "q_vgp": f"pSF, pCS-stack and nSF copies with vin, vgp and the hold node moved together by +-{DC_SPAN} V "
             f"(u fixed), AC on every signal terminal; vgp's current, order-{CV_ORDER} fit within {CV_WINDOW} V, "
             "charge c1 / 2 v^2 + c2 / 3 v^3",
    "q_out": "the same copies and nCS-stack copy, the hold node's current",
    "hold_edge": "nSF and nCS-stack copies on a floating node of C_H, gate, gate line and ncut from the "
                 f"record's hold edges (mean of the 64), nSF gate offset {EDGE_LEVELS[0]:+.2f} to "
                 f"{EDGE_LEVELS[-1]:+.2f} V; late-hold less late-track level, order-{EDGE_ORDER} fit within "
                 f"{EDGE_WINDOW} V of the middle copy's track level",
    "hold_slope": f"the hold-edge copies with the gate ramping at +-{EDGE_SLOPE / 1e6:.0f} mV/ns into the edge; "
                  "step change over node-slope change, order-4 fit in the track level",
    "stage_step": "pfollower and sfcore copies as simulated with the sfdr bench's loads, DC inputs through 50 ohm "
                  f"offset differentially {STAGE_LEVELS[0]:+.3f} to {STAGE_LEVELS[-1]:+.3f} V a side, hold, pcut, ncut and "
                  f"vbp from the record; late-hold less late-track difference, order-{EDGE_ORDER} fit within "
                  f"{2 * EDGE_WINDOW} V, per side",
    "core_step": "sfcore copies as simulated with the sfdr bench's loads, gates from the record's common mode "
                 f"offset differentially {CORE_LEVELS[0]:+.2f} to {CORE_LEVELS[-1]:+.2f} V a side, hold, ncut from "
                 f"the record; late-hold less late-track difference, order-{EDGE_ORDER} fit within "
                 f"{2 * EDGE_WINDOW} V, per side",
}
