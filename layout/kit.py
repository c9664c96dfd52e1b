# ---------------------------------------------------------------------------------------------
# kit.py: kit PCells and drawing helpers for the layout scripts
# ---------------------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import tempfile

NTAP = ("1u", "0.78u")                   # ntap1 at 1 um wide (NBL.a)
PTAP = ("0.78u", "0.78u")


def fmt(value):
    return f"{value:g}u"


def cell_name(kind, width, length, fingers):
    return f"{kind}_w{width:g}_l{length:g}_ng{fingers}".replace(".", "p")


# ---------------------------------------------------------------------------------------------
# Device cells from the kit's PCells (run under $PYTHON_EXE, which has klayout)
# ---------------------------------------------------------------------------------------------
def write_pcells(path, wanted):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[0:0] = [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001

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


if __name__ == "__main__":
    write_pcells(sys.argv[1], json.loads(sys.argv[2]))
    sys.exit(0)

# The drawing side runs in the venv: the kit's Python above has klayout but no gdstk.
import gdstk  # noqa: E402

top = None             # the cell being drawn
cells = {}             # device cells by name
table = {}             # name: kind, total width (um), length (um), fingers, fingers per placed unit
segments = []          # [net, x0, x1, y]: every Metal2 line, extended to the straps later
straps = []            # [net, x, y0, y1]: every Metal3 strap


def unit_params(key):
    kind, width, length, fingers, per_unit = table[key]
    return kind, width * per_unit / fingers, length, per_unit


def begin(name, mos, pcells, caps=None):
    # device cells for every entry of the table (and cap_cmim units of side, count), and the top cell
    global top
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")):
        sys.exit(f"{name}: the IHP SG13G2 kit is not under PDK_ROOT={os.environ.get('PDK_ROOT', '')!r}; set PDK_ROOT")
    table.update(mos)
    wanted = {}
    for key in mos:
        kind, width, length, fingers = unit_params(key)
        wanted[cell_name(kind, width, length, fingers)] = (
            kind, {"w": fmt(width), "l": fmt(length), "ng": str(fingers)})
    for key, (side, _) in (caps or {}).items():
        wanted[f"cmim_{key}"] = ("cmim", {"w": fmt(side), "l": fmt(side)})
    wanted["ntap"] = ("ntap1", {"w": NTAP[0], "l": NTAP[1]})
    wanted["ptap"] = ("ptap1", {"w": PTAP[0], "l": PTAP[1]})

    # The kit's PCell code writes its preprocessed modules under fixed names in the temporary
    # folder: each run gets a folder of its own, so that two layouts drawn at once do not collide.
    os.makedirs(os.path.dirname(pcells), exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), __file__, pcells, json.dumps(wanted)],
                       env=dict(os.environ, TMPDIR=scratch), check=True)
    cells.update({cell.name: cell for cell in gdstk.read_gds(pcells).cells})
    top = gdstk.Cell(name)
    return top, cells


def finish(path):
    out = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    out.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {path}")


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


def label(net, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))


# ---------------------------------------------------------------------------------------------
# Rows: devices on one baseline, Metal2 tracks above or over them, gate buses below
# ---------------------------------------------------------------------------------------------
PITCH = 0.8            # Metal2 track pitch
TRACK = 0.4            # Metal2 track width


def segment(net, y, x0, x1):
    for item in segments:
        if item[0] == net and abs(item[3] - y) < 1e-6:
            item[1], item[2] = min(item[1], x0), max(item[2], x1)
            return
    segments.append([net, x0, x1, y])


def nets_of(entry):
    # a track or bus entry is one net, or a tuple of nets that share it side by side
    return (entry,) if isinstance(entry, str) else entry


class Row:
    def __init__(self, y, height, tracks, buses, over=False):
        # tracks over the active area (over=True) or above it; gate buses under the gate straps
        self.y, self.height, self.tracks = y, height, {}
        step = (height - 1.0) / max(len(tracks) - 1, 1) if over else PITCH
        first = y + 0.5 if over else y + height + 0.8
        for i, entry in enumerate(tracks):
            for net in nets_of(entry):
                self.tracks.setdefault(net, []).append(first + i * step)
        self.buses = {net: y - 1.2 - i * PITCH for i, entry in enumerate(buses) for net in nets_of(entry)}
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


def active_width(key):
    return cells[cell_name(*unit_params(key))].bounding_box()[1][0]


def place_group(row, group, x, gap):
    # devices side by side, each advanced by its own active width
    for key, nets in group:
        active = active_width(key)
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


# ---------------------------------------------------------------------------------------------
# Metal3 straps (Via2 wherever a strap crosses its own net's Metal2), then the Metal2 lines
# ---------------------------------------------------------------------------------------------
def strap(net, x, y0, y1):
    box("m3", x - 0.15, y0 - 0.25, x + 0.15, y1 + 0.25)
    straps.append([net, x, y0, y1])
    for item in segments:
        if item[0] == net and y0 - 1e-6 <= item[3] <= y1 + 1e-6:
            item[1], item[2] = min(item[1], x - 0.3), max(item[2], x + 0.3)
            via2(x, item[3])


def check_spacing():
    # nets side by side on a shared track, and straps close together, must keep apart
    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            if a[0] != b[0] and abs(a[3] - b[3]) < TRACK + 0.2 and a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3:
                sys.exit(f"{top.name}: Metal2 of {a[0]} and {b[0]} meet at y = {a[3]:.2f}")
    for i, a in enumerate(straps):
        for b in straps[i + 1:]:
            if a[0] != b[0] and abs(a[1] - b[1]) < 0.6 and a[2] < b[3] + 0.8 and b[2] < a[3] + 0.8:
                sys.exit(f"{top.name}: Metal3 straps of {a[0]} and {b[0]} meet at x = {a[1]:.2f}")


def metal2():
    check_spacing()
    for net, x0, x1, ty in segments:
        box("m2", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
