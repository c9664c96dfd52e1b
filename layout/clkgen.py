# ---------------------------------------------------------------------------------------------
# clkgen.py: layout of the clock generator
# ---------------------------------------------------------------------------------------------
from kit import Row, active_width, begin, box, finish, label, metal2, place_group, ptap_strip, strap, straps

# ---------------------------------------------------------------------------------------------
# Device table (cells/clkgen.sp)
# ---------------------------------------------------------------------------------------------
# name: kind, total width (um), length (um), fingers, fingers per placed unit
MOS = {
    # stretch latch
    "lcp": ("pmos",    1, 0.13,  1,  1),
    "lcn": ("nmos",  0.5, 0.13,  1,  1),
    "tin": ("nmos",  0.5, 0.13,  1,  1),
    "tip": ("pmos",    1, 0.13,  1,  1),
    "i1p": ("pmos",    4, 0.13,  1,  1),
    "i1n": ("nmos",  0.5, 0.13,  1,  1),
    "i3p": ("pmos",  0.5, 0.13,  1,  1),
    "i3n": ("nmos",    2, 0.13,  1,  1),
    "tfn": ("nmos",  0.5, 0.13,  1,  1),
    "tfp": ("pmos",    1, 0.13,  1,  1),
    "i2p": ("pmos",    8, 0.13,  2,  2),
    "i2n": ("nmos",    4, 0.13,  1,  1),
    # stage 1, a = NOR2(clk, q)
    "an1": ("nmos",   27, 0.13,  3,  3),
    "an2": ("nmos",    2, 0.13,  1,  1),
    "ap1": ("pmos",  108, 0.13, 11, 11),
    "ap2": ("pmos",  216, 0.13, 22, 22),
    # stage 2: y inverter, x and x2 transmission gates
    "yp":  ("pmos",  180, 0.13, 18, 18),
    "yn":  ("nmos",   32, 0.13,  4,  4),
    "xn":  ("nmos",   38, 0.13,  5,  5),
    "xp":  ("pmos",   84, 0.13,  9,  9),
    "x2n": ("nmos",   24, 0.13,  3,  3),
    "x2p": ("pmos",   24, 0.13,  3,  3),
    # drivers
    "hp":  ("pmos",   48, 0.13,  5,  5),
    "hn":  ("nmos",   20, 0.13,  2,  2),
    "nn1": ("nmos",  140, 0.13, 14, 14),
    "nn2": ("nmos",    2, 0.13,  1,  1),
    "np1": ("pmos",  120, 0.13, 12, 12),
    "np2": ("pmos",   84, 0.13,  9,  9),
    "pp1": ("pmos",   80, 0.13,  8,  8),
    "pp2": ("pmos",    4, 0.13,  1,  1),
    "pn1": ("nmos",   22, 0.13,  3,  3),
    "pn2": ("nmos",   22, 0.13,  3,  3),
    # non-overlap delay
    "c1p": ("pmos",   24, 0.13,  3,  3),
    "c1n": ("nmos",    6, 0.13,  1,  1),
    "c2p": ("pmos",   16, 0.13,  2,  2),
    "c2n": ("nmos",   24, 0.13,  3,  3),
}

BUILD = "build/layout"
PCELLS = f"{BUILD}/clkgen_pcells.gds"
GDS = f"{BUILD}/clkgen.gds"

begin("clkgen", MOS, PCELLS)

# ---------------------------------------------------------------------------------------------
# Rows, bottom to top: substrate ties, nMOS, pMOS
# ---------------------------------------------------------------------------------------------
# Each stage is a column, its nMOS under its pMOS. Nets of different columns share a track or a
# bus side by side; hold, ncut and pcut share the first track of each row.
N_TRACKS = ["vss", ("clkb", "a", "c1", "hold", "ncut", "pcut"), ("stretch", "y", "d", "pn"), ("m", "x"),
            ("qf", "x2"), "qb", "q"]
N_BUSES = [("clk", "a", "hold"), ("clkb", "q", "vdd", "d"), ("m", "x"), ("qb", "y"), "x2", "c1"]
P_TRACKS = ["vdd", ("clkb", "a", "c1", "hold", "ncut", "pcut"), ("stretch", "ap", "y", "d", "np"), ("m", "x"),
            ("qf", "x2"), "qb", "q"]
P_BUSES = [("clk", "a", "hold"), ("clkb", "q", "vss", "d"), ("m", "x"), ("qb", "y"), "x2", "c1"]
HEIGHT = max(width / fingers for _, width, _, fingers, _ in MOS.values())    # the tallest finger
GAP = 1.2              # between devices
TAP_GAP = 3.0          # between columns with a well tie between them

n = Row(0.78 + 0.5 - Row(0, HEIGHT, N_TRACKS, N_BUSES).bottom, HEIGHT, N_TRACKS, N_BUSES)
p = Row(n.top + 0.5 - Row(0, HEIGHT, P_TRACKS, P_BUSES).bottom, HEIGHT, P_TRACKS, P_BUSES)

# nets: (first stripe, gate, second stripe); an output takes the inner stripes of an even count
COLUMNS = [
    ("latch",
     [("lcn", ("vss", "clk", "clkb")), ("tin", ("stretch", "clk", "m")), ("i1n", ("vss", "m", "qb")),
      ("i3n", ("vss", "qb", "qf")), ("tfn", ("qf", "clkb", "m")), ("i2n", ("vss", "qb", "q"))],
     [("lcp", ("vdd", "clk", "clkb")), ("tip", ("stretch", "clkb", "m")), ("i1p", ("vdd", "m", "qb")),
      ("i3p", ("vdd", "qb", "qf")), ("tfp", ("qf", "clk", "m")), ("i2p", ("vdd", "qb", "q"))]),
    ("stage1",
     [("an2", ("vss", "q", "a")), ("an1", ("vss", "clk", "a"))],
     [("ap2", ("vdd", "q", "ap")), ("ap1", ("ap", "clk", "a"))]),
    ("stage2",
     [("yn", ("vss", "a", "y")), ("xn", ("a", "vdd", "x")), ("x2n", ("a", "vdd", "x2"))],
     [("yp", ("vdd", "a", "y")), ("xp", ("a", "vss", "x")), ("x2p", ("a", "vss", "x2"))]),
    ("nonoverlap",
     [("c1n", ("vss", "hold", "c1")), ("c2n", ("vss", "c1", "d"))],
     [("c1p", ("vdd", "hold", "c1")), ("c2p", ("vdd", "c1", "d"))]),
    ("hold",
     [("hn", ("vss", "x", "hold"))],
     [("hp", ("vdd", "x", "hold"))]),
    ("ncut",
     [("nn1", ("vss", "y", "ncut")), ("nn2", ("ncut", "d", "vss"))],
     [("np1", ("np", "d", "ncut")), ("np2", ("np", "y", "vdd"))]),
    ("pcut",
     [("pn1", ("pcut", "c1", "pn")), ("pn2", ("pn", "x2", "vss"))],
     [("pp1", ("vdd", "x2", "pcut")), ("pp2", ("pcut", "c1", "vdd"))]),
]
TIED = {name for name, _, _ in COLUMNS}     # every column has a well tie on its left

edge = 0.0             # right edge of the last device
span = {}
taps = []
for name, nmos_group, pmos_group in COLUMNS:
    if name in TIED:
        taps.append(edge + TAP_GAP / 2)
    x = edge + (TAP_GAP if name in TIED else GAP)
    width = max(sum(active_width(key) for key, _ in group) + GAP * (len(group) - 1)
                for group in (nmos_group, pmos_group))
    place_group(n, nmos_group, x, GAP)
    place_group(p, pmos_group, x, GAP)
    span[name] = (x, x + width)
    edge = x + width
taps.append(edge + TAP_GAP / 2)
right = edge + TAP_GAP

# ---------------------------------------------------------------------------------------------
# Wells and ties
# ---------------------------------------------------------------------------------------------
# each n-well tie 1 um clear of its neighbours and 1.5 um inside the well (NBL.a)
for tx in taps:
    p.tap(tx, "vdd", 2.0)
box("nwell", -0.5, p.y - 0.45, right + 0.5, p.y + HEIGHT + 0.31)
ptap_strip(0.0, -0.5, right + 0.5)

# ---------------------------------------------------------------------------------------------
# Metal3 straps between rows
# ---------------------------------------------------------------------------------------------
x0, x1 = span["latch"]
for i, (net, y0, y1) in enumerate((("clk", n.buses["clk"], p.buses["clk"]),
                                   ("clkb", n.buses["clkb"], p.track("clkb")),
                                   ("stretch", n.track("stretch"), p.track("stretch")),
                                   ("m", n.buses["m"], p.track("m")),
                                   ("qf", n.track("qf"), p.track("qf")),
                                   ("qb", n.buses["qb"], p.track("qb")))):
    strap(net, x0 + 0.6 + i * 1.9, y0, y1)
strap("q", x1 + 0.6, n.buses["q"], p.track("q"))

x0, x1 = span["stage2"]
for i, (net, y0, y1) in enumerate((("a", n.buses["a"], p.track("a")),
                                   ("vss", 0.39, p.buses["vss"]),
                                   ("vdd", n.buses["vdd"], p.track("vdd")),
                                   ("y", n.buses["y"], p.track("y")),
                                   ("x", n.buses["x"], p.track("x")),
                                   ("x2", n.buses["x2"], p.track("x2")))):
    strap(net, x0 + 0.6 + i * 1.7, y0, y1)

x0, x1 = span["nonoverlap"]
strap("c1", x0 + 1.2, n.buses["c1"], p.track("c1"))
strap("d", x0 + 3.0, n.buses["d"], p.track("d"))
for x in (-0.2, right + 0.2):
    strap("vss", x, 0.39, n.track("vss"))

# Output straps up to the ports at the top edge. hold and ncut sit either side of the boundary
# between their drivers, and both start on hold's lowest line (its bus to the c1 inverter), so
# that the two straps are equal.
strap("hold", span["hold"][1] - 0.3, n.buses["hold"], p.top)
strap("ncut", span["ncut"][0] + 0.3, n.buses["hold"], p.top)
strap("pcut", span["pcut"][0] + 0.3, n.track("pcut"), p.top)

metal2()

# ---------------------------------------------------------------------------------------------
# Port labels on Metal3, at the upper end of each port's first strap
# ---------------------------------------------------------------------------------------------
for port in ("vdd", "vss", "clk", "stretch", "hold", "pcut", "ncut"):
    _, x, y0, y1 = next(item for item in straps if item[0] == port)
    label(port, x, y1)

finish(GDS)
