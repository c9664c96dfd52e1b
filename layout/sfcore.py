# ---------------------------------------------------------------------------------------------
# sfcore.py: common-centroid layout of the switched-follower core
# ---------------------------------------------------------------------------------------------
import os
import subprocess
import sys

# ---------------------------------------------------------------------------------------------
# Device table (cells/sfcore.sp)
# ---------------------------------------------------------------------------------------------
# name: kind, total width (um), length (um), fingers, fingers per placed unit
MOS = {
    "sf":  ("nmos", 240, 0.50, 24, 2),   # nSF pair, interdigitated
    "cs":  ("nmos", 120, 0.25, 24, 2),   # nCS pair
    "ct":  ("nmos",  60, 0.13, 20, 2),   # nCS cut switches
    "s1":  ("nmos",   8, 0.13,  2, 2),
    "s1b": ("nmos",   8, 0.13,  2, 2),
    "gs":  ("nmos",  32, 0.13,  8, 8),
    "gsp": ("pmos",  32, 0.13,  4, 4),
    "gd":  ("nmos", 1.2, 0.13,  1, 1),
    "b1n": ("nmos",   2, 0.13,  1, 1),
    "b1p": ("pmos",   4, 0.13,  1, 1),
    "b2n": ("nmos",   4, 0.13,  1, 1),
    "b2p": ("pmos",   8, 0.13,  1, 1),
    "k1n": ("nmos",   2, 0.13,  1, 1),
    "k1p": ("pmos",   4, 0.13,  1, 1),
    "k2n": ("nmos",  16, 0.13,  4, 4),
    "k2p": ("pmos",  48, 0.13,  6, 6),
    "cx":  ("pmos", 5.75, 1.00,  1, 1),
}
# name: unit side (um), units a side
CAP = {
    "ch": (10.8, 4),                     # C_H, 4 x 116.64 um2 = 0.70 pF a side
    "ck": (5.75, 4),                     # Ck, 4 x 33.06 um2 = 0.20 pF a side
}
NTAP = ("1u", "0.78u")                   # ntap1 at 1 um wide (NBL.a)

BUILD = "build/layout"
PCELLS = f"{BUILD}/sfcore_pcells.gds"
GDS = f"{BUILD}/sfcore.gds"


def fmt(value):
    return f"{value:g}u"


def unit_params(key):
    kind, width, length, fingers, per_unit = MOS[key]
    return kind, width * per_unit / fingers, length, per_unit


def cell_name(kind, width, length, fingers):
    return f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")


# ---------------------------------------------------------------------------------------------
# Device cells from the kit's PCells (run under $PYTHON_EXE, which has klayout)
# ---------------------------------------------------------------------------------------------
def write_pcells(path):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[0:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    wanted = {}
    for key in MOS:
        kind, width, length, fingers = unit_params(key)
        wanted[cell_name(kind, width, length, fingers)] = (
            kind, {"w": fmt(width), "l": fmt(length), "ng": str(fingers)})
    for key, (side, _) in CAP.items():
        wanted[f"cmim_{key}"] = ("cmim", {"w": fmt(side), "l": fmt(side)})
    wanted["ntap"] = ("ntap1", {"w": NTAP[0], "l": NTAP[1]})
    wanted["ptap"] = ("ptap1", {"w": "0.78u", "l": "0.78u"})

    # One PCell at a time, each made static under its own name.
    keep = []
    for name, (pcell, params) in wanted.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.name = name
        keep.append(static.cell_index())
    options = pya.SaveLayoutOptions()
    options.clear_cells()
    for index in keep:
        options.add_this_cell(index)
    layout.write(path, options)


if len(sys.argv) > 1 and sys.argv[1] == "--pcells":
    write_pcells(sys.argv[2])
    sys.exit(0)

import gdstk  # noqa: E402

if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")):
    sys.exit(f"sfcore: the IHP SG13G2 kit is not under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}; set PDK_ROOT")
os.makedirs(BUILD, exist_ok=True)
subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), __file__, "--pcells", PCELLS],
               check=True)
library = gdstk.read_gds(PCELLS)
cells = {cell.name: cell for cell in library.cells}
top = gdstk.Cell("sfcore")

# ---------------------------------------------------------------------------------------------
# Layers and drawing helpers
# ---------------------------------------------------------------------------------------------
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
     "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
     "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0)}
LABEL = (30, 25)       # Metal3 text


def snap(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    square("via1", x, y, 0.095)
    square("m1", x, y, 0.145)


def via2(x, y):
    square("via2", x, y, 0.095)


def via_stack(x, y, upto):
    # Via2..Via4 as 2 x 2 arrays with their metal pads, from Metal3 up to Metal5
    for level in range(3, upto + 1):
        square(f"m{level}", x, y, 0.5)
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                square(f"via{level}", x + dx, y + dy, 0.095)
    square(f"m{upto + 1}" if upto < 5 else "m5", x, y, 0.5)


# ---------------------------------------------------------------------------------------------
# Rows: devices on one baseline, Metal2 tracks above or over them, gate buses below
# ---------------------------------------------------------------------------------------------
PITCH = 0.8            # Metal2 track pitch
TRACK = 0.4            # Metal2 track width
segments = []          # [net, x0, x1, y]: every Metal2 line, extended to the straps later


def segment(net, y, x0, x1):
    for item in segments:
        if item[0] == net and abs(item[3] - y) < 1e-6:
            item[1], item[2] = min(item[1], x0), max(item[2], x1)
            return
    segments.append([net, x0, x1, y])


class Row:
    def __init__(self, y, height, tracks, buses, over=False):
        # tracks over the active area (over=True) or above it; gate buses under the gate straps
        self.y, self.height, self.tracks = y, height, {}
        step = (height - 1.0) / max(len(tracks) - 1, 1) if over else PITCH
        first = y + 0.5 if over else y + height + 0.8
        for i, net in enumerate(tracks):
            self.tracks.setdefault(net, []).append(first + i * step)
        self.buses = {net: y - 1.2 - i * PITCH for i, net in enumerate(buses)}
        self.top = max([t for ys in self.tracks.values() for t in ys] + [y + height]) + 0.5
        self.bottom = min(list(self.buses.values()) + [y]) - 0.5

    def track(self, net):
        return self.tracks[net][0]

    def mos(self, key, x, nets, dummy=False):
        # nets: (first stripe, gate, second stripe); stripes alternate from the left
        kind, width, length, fingers = unit_params(key)
        cell = cells[cell_name(kind, width, length, fingers)]
        active = cell.bounding_box()[1][0] - (0.31 if kind == "pmos" else 0)
        x0 = x - active / 2
        top.add(gdstk.Reference(cell, (snap(x0), self.y)))
        pitch = (active - 0.3) / fingers
        stripes = [x0 + 0.15 + i * pitch for i in range(fingers + 1)]
        gates = [x0 + 0.15 + pitch / 2 + i * pitch for i in range(fingers)]
        height = width / fingers

        # gate strap, contacts and pad
        half = max(length / 2, 0.15)
        box("poly", gates[0] - half, self.y - 0.52, gates[-1] + half, self.y - 0.18)
        for gx in gates:
            square("cont", gx, self.y - 0.35, 0.08)
        left, right = (stripes[0] - 0.08, stripes[-1] + 0.08) if dummy else (gates[0] - 0.13, gates[-1] + 0.13)
        box("m1", left, self.y - 0.48, right, self.y - 0.22)

        # source and drain stripes to their tracks
        for i, sx in enumerate(stripes):
            net = nets[0] if i % 2 == 0 else nets[2]
            if dummy:
                box("m1", sx - 0.08, self.y - 0.48, sx + 0.08, self.y)
            for ty in self.tracks[net]:
                if ty > self.y + height:
                    box("m1", sx - 0.08, self.y + height - 0.1, sx + 0.08, ty)
                via1(sx, ty)
                segment(net, ty, sx - 0.3, sx + 0.3)
        if dummy:
            return

        # gate stub to its bus
        gx = (gates[0] + gates[-1]) / 2
        by = self.buses[nets[1]]
        box("m1", gx - 0.13, by, gx + 0.13, self.y - 0.3)
        via1(gx, by)
        segment(nets[1], by, gx - 0.3, gx + 0.3)

    def tap(self, x, net, lift):
        # n-well tie; the generated buried layer (well less 1 um) must cover the tie's own nBuLay
        top.add(gdstk.Reference(cells["ntap"], (snap(x - 0.5), self.y + lift)))
        ty = self.track(net)
        box("m1", x - 0.13, self.y + lift + 0.4, x + 0.13, ty)
        via1(x, ty)
        segment(net, ty, x - 0.3, x + 0.3)


def place_group(row, group, x, gap):
    # devices side by side, each advanced by its own active width
    for key, nets in group:
        kind, width, length, fingers = unit_params(key)
        active = cells[cell_name(kind, width, length, fingers)].bounding_box()[1][0]
        row.mos(key, x + active / 2, nets)
        x += active + gap
    return x


def ptap_strip(y, x0, x1):
    # substrate ties in a line, with their Metal2 vss line on top
    x = x0
    while x + 0.78 <= x1:
        top.add(gdstk.Reference(cells["ptap"], (snap(x), snap(y))))
        via1(x + 0.39, y + 0.39)
        x += 1.6
    box("m1", x0 + 0.14, y + 0.09, x - 1.6 + 0.64, y + 0.69)
    segment("vss", snap(y + 0.39), x0, x1)


def pattern(count):
    # palindromic ABBA order: both halves of a pair share one centroid
    half = [("ABBA" * count)[i] for i in range(count)]
    return half + half[::-1]


def row_of_pairs(row, key, nets_a, nets_b, dummy_nets, gap=0.6):
    kind, width, length, fingers = unit_params(key)
    cell = cells[cell_name(kind, width, length, fingers)]
    active = cell.bounding_box()[1][0]
    order = ["D"] + pattern(MOS[key][3] // MOS[key][4]) + ["D"]
    step = active + gap
    start = -(len(order) - 1) * step / 2
    for i, side in enumerate(order):
        x = start + i * step
        if side == "D":
            row.mos(key, x, dummy_nets, dummy=True)
        else:
            row.mos(key, x, nets_a if side == "A" else nets_b)


# ---------------------------------------------------------------------------------------------
# Floorplan, bottom to top: logic-side nMOS, pMOS, cut switches, nCS, nSF, C_H and Ck
# ---------------------------------------------------------------------------------------------
XS = 15.5              # S1 and the vgp / vgn straps
XB = 2.5               # S1b, outside S1
XC = 12.4              # Cx pair, 6.2 um from each hold node's strap
XE = 30.0              # vss straps; vdd at XE + 1.5

y = 0.0
ptap_strip(y, -XE + 1, XE - 1)
y += 0.78 + 1.0

nmos_tracks = ["vss", "gl", "vbn", "nb", "nt", "kb", "kick", "vgp", "vgn"]
nmos_buses = ["hold", "nt", "nb", "ncut", "kb", "kick"]
nmos_row = Row(y - Row(0, 4.0, nmos_tracks, nmos_buses).bottom, 4.0, nmos_tracks, nmos_buses)
nmos_row.mos("s1", -XS, ("vss", "hold", "vgp"))
nmos_row.mos("s1", XS, ("vss", "hold", "vgn"))
nmos_row.mos("s1b", -XS - XB, ("vss", "kick", "vgp"))
nmos_row.mos("s1b", XS + XB, ("vss", "kick", "vgn"))
group = [("k2n", ("vss", "kb", "kick")), ("k1n", ("vss", "hold", "kb")), ("gd", ("vss", "nb", "gl")),
         ("gs", ("gl", "nt", "vbn")), ("b1n", ("vss", "ncut", "nb")), ("b2n", ("vss", "nb", "nt"))]
place_group(nmos_row, group, -10.0, 1.2)
y = nmos_row.top + 0.5
ptap_strip(y, -XE + 1, XE - 1)
y += 0.78 + 0.5

# vdd shields the hold nodes' tracks from kick and from the row's edge alike
pmos_tracks = ["vdd", "gl", "vbn", "nb", "nt", "kb", "kick", "vdd", "outn", "outp", "vdd"]
pmos_buses = ["hold", "nb", "ncut", "kb", "vgp", "vgn"]
PMOS_HEIGHT = 8.0
pmos_row = Row(y - Row(0, PMOS_HEIGHT, pmos_tracks, pmos_buses).bottom + 0.8, PMOS_HEIGHT, pmos_tracks, pmos_buses)
group = [("k2p", ("vdd", "kb", "kick")), ("k1p", ("vdd", "hold", "kb")), ("gsp", ("vbn", "nb", "gl")),
         ("b1p", ("vdd", "ncut", "nb")), ("b2p", ("vdd", "nb", "nt"))]
start = -0.5 * (sum(cells[cell_name(*unit_params(key))].bounding_box()[1][0] for key, _ in group)
                 + 1.2 * (len(group) - 1))
x = place_group(pmos_row, group, start, 1.2) - 1.2
# a tie at each end keeps every pMOS within 20 um of one (LU.a)
pmos_row.tap(start - 1.3, "vdd", 2.0)
pmos_row.tap(x + 1.3, "vdd", 2.0)
box("nwell", start - 3.2, pmos_row.y - 0.45, x + 3.2, pmos_row.y + PMOS_HEIGHT + 0.31)
for side, gate, well in ((-1, "vgp", "outn"), (1, "vgn", "outp")):
    pmos_row.mos("cx", side * XC, (well, gate, well))
    pmos_row.tap(side * (XC + 2.0), well, 2.0)
    box("nwell", side * (XC - 1.15), pmos_row.y - 0.45, side * (XC + 3.8), pmos_row.y + PMOS_HEIGHT + 0.31)
y = pmos_row.top + 0.5
ptap_strip(y, -XE + 1, XE - 1)
y += 0.78 + 0.5

# Node X (xp, xn) creeps in hold and couples into the held value: its tracks keep off the hold
# nodes' tracks, and vss separates outp from outn. vss also runs between xp and xn: their
# capacitance, above all to each other, weakens the hold-mode term at ff_hot (sfdr bench).
rows = {}
for name, key, height, tracks, buses, nets_a, nets_b in (
        ("ct", "ct", 3.0, ["xp", "vss", "xn"], ["ncut"], ("vss", "ncut", "xp"), ("vss", "ncut", "xn")),
        ("cs", "cs", 5.0, ["xp", "vss", "xn", "vss", "outp", "vss", "outn"], ["gl"], ("outp", "gl", "xp"),
         ("outn", "gl", "xn")),
        ("sf", "sf", 10.0, ["vss", "vdd", "outp", "vdd", "outn", "vdd", "vss"], ["vgp", "vgn"],
         ("vdd", "vgp", "outp"), ("vdd", "vgn", "outn"))):
    row = Row(y - Row(0, height, tracks, buses, over=True).bottom, height, tracks, buses, over=True)
    row_of_pairs(row, key, nets_a, nets_b, ("vss", "vss", "vss"))
    rows[name] = row
    y = row.top + 0.5
    ptap_strip(y, -XE + 1, XE - 1)
    y += 0.78 + 0.5

# ---------------------------------------------------------------------------------------------
# Capacitor arrays: columns A B B A (A = outp), C_H rows under Ck rows, one Topmetal1 stripe a column
# ---------------------------------------------------------------------------------------------
COLUMN = CAP["ch"][0] + 1.6
columns = [(-1.5 * COLUMN, "outp"), (-0.5 * COLUMN, "outn"), (0.5 * COLUMN, "outn"), (1.5 * COLUMN, "outp")]
drop_y = y + 1.5
base = drop_y + 3.5
ch_side, ch_rows = CAP["ch"][0], CAP["ch"][1] // 2
ck_side, ck_rows = CAP["ck"][0], CAP["ck"][1] // 2
ch_top = base + ch_rows * COLUMN - 1.6
ck_base = ch_top + 2.4
ck_top = ck_base + ck_rows * (ck_side + 1.6) - 1.6
for cx, net in columns:
    for r in range(ch_rows):
        top.add(gdstk.Reference(cells["cmim_ch"], (snap(cx - ch_side / 2), snap(base + r * COLUMN))))
    for r in range(ck_rows):
        top.add(gdstk.Reference(cells["cmim_ck"], (snap(cx - ck_side / 2), snap(ck_base + r * (ck_side + 1.6)))))
    box("tm1", cx - 2.0, drop_y - 1.5, cx + 2.0, ck_top - 0.5)
    square("m5", cx, drop_y, 1.0)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            square("tv1", cx + dx, drop_y + dy, 0.21)
    via_stack(cx, drop_y, 4)
box("m5", -2 * COLUMN, base - 0.6, 2 * COLUMN, ch_top + 0.6)                   # C_H bottom plates, vss
box("m5", -XE - 0.5, base, XE + 0.5, base + 1.0)
box("m5", -2 * COLUMN, ck_base - 0.6, 2 * COLUMN, ck_top + 0.6)                # Ck bottom plates, kick
for side in (-1, 1):
    via_stack(side * XE, base + 0.5, 4)
via_stack(0.0, ck_base + 0.5, 4)

# ---------------------------------------------------------------------------------------------
# Metal3 straps between rows (Via2 wherever a strap crosses its own net's Metal2)
# ---------------------------------------------------------------------------------------------
def strap(net, x, y0, y1):
    box("m3", x - 0.15, y0 - 0.25, x + 0.15, y1 + 0.25)
    for item in segments:
        if item[0] == net and y0 - 1e-6 <= item[3] <= y1 + 1e-6:
            item[1], item[2] = min(item[1], x - 0.3), max(item[2], x + 0.3)
            via2(x, item[3])


sf, cs, ct = rows["sf"], rows["cs"], rows["ct"]
for side in (-1, 1):
    strap("vss", side * XE, 0.39, base + 0.5)
    strap("vdd", side * (XE + 1.5), pmos_row.track("vdd"), sf.y + sf.height)
    strap("gl", side * 2.0, nmos_row.track("gl"), cs.buses["gl"])
    strap("ncut", side * 1.0, nmos_row.buses["ncut"], ct.buses["ncut"])
    strap("xp", side * 4.0, ct.track("xp"), cs.track("xp"))
    strap("xn", side * 9.0, ct.track("xn"), cs.track("xn"))
strap("outp", -1.5 * COLUMN, cs.track("outp"), drop_y)
strap("outn", 0.5 * COLUMN, cs.track("outn"), drop_y)
strap("outn", -0.5 * COLUMN, pmos_row.track("outn"), drop_y)
strap("outp", 1.5 * COLUMN, pmos_row.track("outp"), drop_y)
strap("vgp", -XS, nmos_row.track("vgp"), sf.buses["vgp"])
strap("vgn", XS, nmos_row.track("vgn"), sf.buses["vgn"])
strap("hold", 0.0, nmos_row.buses["hold"], pmos_row.buses["hold"])
strap("nb", -4.0, nmos_row.buses["nb"], pmos_row.track("nb"))
strap("kb", -5.0, nmos_row.buses["kb"], pmos_row.track("kb"))
strap("nt", 3.0, nmos_row.buses["nt"], pmos_row.track("nt"))
strap("vbn", -7.0, nmos_row.track("vbn"), pmos_row.track("vbn"))
strap("kick", 4.5, nmos_row.buses["kick"], pmos_row.track("kick"))

# Kick runs up to the Ck plates on Metal4 along the axis, clear of the Topmetal1 columns, so that
# it couples alike into both hold nodes.
segment("kick", pmos_row.track("kick"), -0.3, 0.3)
via2(0.0, pmos_row.track("kick"))
via_stack(0.0, pmos_row.track("kick"), 3)
box("m4", -0.5, pmos_row.track("kick"), 0.5, ck_base + 1.0)

# Metal2 lines last, after the straps stretched them
for net, x0, x1, ty in segments:
    box("m2", x0, ty - TRACK / 2, x1, ty + TRACK / 2)

# ---------------------------------------------------------------------------------------------
# Port labels on Metal3
# ---------------------------------------------------------------------------------------------
labels = {"vss": (-XE, 0.39), "vdd": (-XE - 1.5, pmos_row.track("vdd")), "vgp": (-XS, sf.buses["vgp"]),
          "vgn": (XS, sf.buses["vgn"]), "outp": (-1.5 * COLUMN, drop_y - 1.0),
          "outn": (0.5 * COLUMN, drop_y - 1.0), "vbn": (-7.0, pmos_row.track("vbn")),
          "hold": (0.0, nmos_row.buses["hold"]), "ncut": (1.0, ct.buses["ncut"])}
for net, (lx, ly) in labels.items():
    top.add(gdstk.Label(net, (snap(lx), snap(ly)), layer=LABEL[0], texttype=LABEL[1]))

out = gdstk.Library("sfcore", unit=1e-6, precision=1e-9)
out.add(top, *top.dependencies(True))
out.write_gds(GDS)
(x0, y0), (x1, y1) = top.bounding_box()
print(f"sfcore: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {GDS}")
