# ---------------------------------------------------------------------------------------------
# sfcore.py: common-centroid layout of the switched-follower core
# ---------------------------------------------------------------------------------------------
import gdstk

from kit import (Row, begin, box, cell_name, finish, label, metal2, place_group, ptap_strip, segment, snap,
                 square, strap, unit_params, via2, via_stack)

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

BUILD = "build/layout"
PCELLS = f"{BUILD}/sfcore_pcells.gds"
GDS = f"{BUILD}/sfcore.gds"

top, cells = begin("sfcore", MOS, PCELLS, CAP)


# ---------------------------------------------------------------------------------------------
# Interdigitated pairs
# ---------------------------------------------------------------------------------------------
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
metal2()

# ---------------------------------------------------------------------------------------------
# Port labels on Metal3
# ---------------------------------------------------------------------------------------------
labels = {"vss": (-XE, 0.39), "vdd": (-XE - 1.5, pmos_row.track("vdd")), "vgp": (-XS, sf.buses["vgp"]),
          "vgn": (XS, sf.buses["vgn"]), "outp": (-1.5 * COLUMN, drop_y - 1.0),
          "outn": (0.5 * COLUMN, drop_y - 1.0), "vbn": (-7.0, pmos_row.track("vbn")),
          "hold": (0.0, nmos_row.buses["hold"]), "ncut": (1.0, ct.buses["ncut"])}
for net, (lx, ly) in labels.items():
    label(net, lx, ly)

finish(GDS)
