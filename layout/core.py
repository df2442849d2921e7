import os
import sys
from collections import defaultdict

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT_TECH, "python"),
                os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  the kit's PCell code imports this name
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "core.gds")
STDCELL_GDS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# DEVICES
# name: kind, w, l (um), fingers, drain, gate, source
DEVICES = {
    "xpdtail": ("nmos", 0.5, 0.13, 1, "vbn", "pd", "vss"),

    "xpair.xtail": ("nmos", 10, 4, 10, "tail", "vbn", "vss"),
    "xpair.xa": ("nmos", 24, 0.5, 4, "da", "ga", "tail"),
    "xpair.xb": ("nmos", 24, 0.5, 4, "db", "gb", "tail"),

    "xsense.xda": ("nmos", 2, 0.25, 1, "ma", "ma", "vss"),
    "xsense.xdb": ("nmos", 2, 0.25, 1, "mb", "mb", "vss"),
    "xsense.xtail": ("pmos", 3, 0.13, 1, "tp", "rst", "vdd"),
    "xsense.xia": ("pmos", 3, 0.25, 1, "pa", "ma", "tp"),
    "xsense.xib": ("pmos", 3, 0.25, 1, "pb", "mb", "tp"),
    "xsense.xlpa": ("pmos", 2, 0.13, 1, "oa", "ob", "pa"),
    "xsense.xlpb": ("pmos", 2, 0.13, 1, "ob", "oa", "pb"),
    "xsense.xlna": ("nmos", 1.5, 0.13, 1, "oa", "ob", "vss"),
    "xsense.xlnb": ("nmos", 1.5, 0.13, 1, "ob", "oa", "vss"),
    "xsense.xrpa": ("nmos", 0.3, 0.13, 1, "pa", "rst", "vss"),
    "xsense.xrpb": ("nmos", 0.3, 0.13, 1, "pb", "rst", "vss"),
    "xsense.xroa": ("nmos", 0.3, 0.13, 1, "oa", "rst", "vss"),
    "xsense.xrob": ("nmos", 0.3, 0.13, 1, "ob", "rst", "vss"),

    "xtrim.xrefn": ("nmos", 1, 4, 1, "refp", "vbn", "vss"),
    "xtrim.xrefd": ("pmos", 0.5, 2, 1, "refp", "refp", "vdd"),
    "xtrim.xrefc": ("pmos", 0.5, 2, 1, "vbu", "refp", "vdd"),
    "xtrim.xunitd": ("nmos", 4.55, 5, 7, "vbu", "vbu", "vss"),
    "xtrim.xboostc0": ("pmos", 4, 2, 8, "boost_p", "refp", "vdd"),
    "xtrim.xboostc1": ("pmos", 3.5, 2, 7, "boost_p", "refp", "vdd"),
    "xtrim.xboostp": ("pmos", 1, 0.13, 1, "boost_g", "half", "boost_p"),
    "xtrim.xboostn": ("nmos", 2, 0.13, 1, "vbu", "half_n", "boost_g"),
    "xtrim.xpdp": ("pmos", 0.5, 0.13, 1, "refp", "pd_n", "vdd"),
    "xtrim.xpdn": ("nmos", 0.5, 0.13, 1, "vbu", "pd", "vss"),
    "xtrim.xu6": ("nmos", 19.2, 20, 64, "n6", "vbu", "vss"),
    "xtrim.xu5": ("nmos", 9.6, 20, 32, "n5", "vbu", "vss"),
    "xtrim.xu4": ("nmos", 4.8, 20, 16, "n4", "vbu", "vss"),
    "xtrim.xu3": ("nmos", 2.4, 20, 8, "n3", "vbu", "vss"),
    "xtrim.xu2": ("nmos", 1.2, 20, 4, "n2", "vbu", "vss"),
    "xtrim.xu1": ("nmos", 0.6, 20, 2, "n1", "vbu", "vss"),
    "xtrim.xu0": ("nmos", 0.3, 20, 1, "n0", "vbu", "vss"),
    "xtrim.xb6": ("nmos", 2, 0.13, 1, "db", "c6p", "n6"),
    "xtrim.xa6": ("nmos", 2, 0.13, 1, "da", "c6n", "n6"),
    "xtrim.xb5": ("nmos", 1, 0.13, 1, "db", "c5p", "n5"),
    "xtrim.xa5": ("nmos", 1, 0.13, 1, "da", "c5n", "n5"),
    "xtrim.xb4": ("nmos", 0.5, 0.13, 1, "db", "c4p", "n4"),
    "xtrim.xa4": ("nmos", 0.5, 0.13, 1, "da", "c4n", "n4"),
    "xtrim.xb3": ("nmos", 0.3, 0.13, 1, "db", "c3p", "n3"),
    "xtrim.xa3": ("nmos", 0.3, 0.13, 1, "da", "c3n", "n3"),
    "xtrim.xb2": ("nmos", 0.15, 0.13, 1, "db", "c2p", "n2"),
    "xtrim.xa2": ("nmos", 0.15, 0.13, 1, "da", "c2n", "n2"),
    "xtrim.xb1": ("nmos", 0.15, 0.13, 1, "db", "c1p", "n1"),
    "xtrim.xa1": ("nmos", 0.15, 0.13, 1, "da", "c1n", "n1"),
    "xtrim.xb0": ("nmos", 0.15, 0.13, 1, "db", "c0p", "n0"),
    "xtrim.xa0": ("nmos", 0.15, 0.13, 1, "da", "c0n", "n0"),
    "xtrim.xuarm": ("nmos", 3, 20, 10, "narm", "vbu", "vss"),
    "xtrim.xarmsa": ("nmos", 0.3, 0.13, 1, "da", "arm_a", "narm"),
    "xtrim.xarmsb": ("nmos", 0.3, 0.13, 1, "db", "arm_b", "narm"),
    "xtrim.xarmsv": ("nmos", 0.3, 0.13, 1, "vdd", "arm_n", "narm"),
    "xtrim.xuhalf": ("nmos", 0.3, 40, 1, "nhalf", "vbu", "vss"),
    "xtrim.xhalfb": ("nmos", 0.15, 0.13, 1, "db", "centre", "nhalf"),
    "xtrim.xhalfv": ("nmos", 0.15, 0.13, 1, "vdd", "centre_n", "nhalf"),
}

# The boost diode (67.2/5 um, 105 fingers) is drawn as parallel pieces, one row each, and its mirror (7.5/2 um,
# 15 fingers) as two pieces about a well tie, to stay within 20 um of one (LU.a). LVS merges them.
BOOST_PIECES = [21, 21, 21, 21, 21]
for index, count in enumerate(BOOST_PIECES):
    DEVICES[f"xtrim.xboostd{index}"] = ("nmos", round(0.64 * count, 3), 5, count, "boost_g", "boost_g", "vss")
assert sum(BOOST_PIECES) == 105

# KIT CELLS
# name: cell, {pin: net}
GATES = {
    "xpdinv": ("sg13g2_inv_1", {"Y": "pd_n", "A": "pd"}),
    "xsense.xfireb": ("sg13g2_inv_1", {"Y": "clk_b", "A": "clk"}),
    "xsense.xfirei": ("sg13g2_inv_1", {"Y": "clk_late", "A": "clk_slow"}),
    "xsense.xrstg": ("sg13g2_nand3_1", {"Y": "rst", "A": "clk_late", "B": "clk", "C": "pd_n"}),
    "xsense.xsense_a": ("sg13g2_inv_1", {"Y": "oa_n", "A": "oa"}),
    "xsense.xsense_b": ("sg13g2_inv_1", {"Y": "ob_n", "A": "ob"}),
    "xsense.xset": ("sg13g2_nand2_1", {"Y": "dec", "A": "ob_n", "B": "dec_n"}),
    "xsense.xclear": ("sg13g2_nand3_1", {"Y": "dec_n", "A": "oa_n", "B": "pd_n", "C": "dec"}),
    "xsense.xmirra": ("sg13g2_nand2_1", {"A": "oa_n", "B": "dec_n"}),
    "xsense.xmirrb": ("sg13g2_nand3_1", {"A": "ob_n", "B": "pd_n", "C": "dec"}),
    "xtrim.xside": ("sg13g2_inv_1", {"Y": "side_n", "A": "arm_side"}),
    "xtrim.xarmn": ("sg13g2_inv_1", {"Y": "arm_n", "A": "arm"}),
    "xtrim.xarma": ("sg13g2_and2_1", {"X": "arm_a", "A": "arm", "B": "arm_side"}),
    "xtrim.xarmb": ("sg13g2_and2_1", {"X": "arm_b", "A": "arm", "B": "side_n"}),
    "xtrim.xhalfn": ("sg13g2_inv_1", {"Y": "half_n", "A": "half"}),
    "xtrim.xcentren": ("sg13g2_inv_1", {"Y": "centre_n", "A": "centre"}),
}
for bit in range(6, -1, -1):
    GATES[f"xtrim.xi{bit}"] = ("sg13g2_inv_1", {"Y": f"c{bit}n", "A": f"code{bit}"})
    GATES[f"xtrim.xj{bit}"] = ("sg13g2_inv_1", {"Y": f"c{bit}p", "A": f"c{bit}n"})

PORTS = ["ga", "gb", "da", "db", "ma", "mb", "clk", "code6", "code5", "code4", "code3", "code2", "code1", "code0",
         "arm", "arm_side", "half", "centre", "vbn", "dec", "pd", "vdd", "vss"]

# FLOORPLAN
UNIT_DEVICES = ["xtrim.xu6", "xtrim.xu5", "xtrim.xu4", "xtrim.xu3", "xtrim.xu2", "xtrim.xu1",
                "xtrim.xu0", "xtrim.xuarm"]
ARRAY_COLUMNS = 5
PAIR_FINGERS = "ABBAABBA"  # the pair's gates, left to right; drains alternate da and db between tail strips
ROW_GAP = 0.8  # channel edge to the nearest row shape
TRACK = 0.5  # pitch of channel tracks and spine trunks
ROW_LEFT = 1.0

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
V4, M5, TV1, TM1 = (66, 0), (67, 0), (125, 0), (126, 0)
M3_PIN, M3_TEXT = (30, 2), (30, 25)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def nm(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper):
    """Stack of vias from metal lower to metal upper, with landing pads on every metal between."""
    metals, cuts = [M1, M2, M3, M4], [VIA1, VIA2, VIA3]
    for level in range(lower, upper):
        square(cell, cuts[level - 1], x, y, 0.19)
    for level in range(lower, upper + 1):
        square(cell, metals[level - 1], x, y, 0.29)


def snap(value):
    return round(value / 0.005) * 0.005


def region(cell, layer):
    """Every shape of a layer below cell. The PCells' named layers and plain ones share GDS numbers."""
    found = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            found.insert(cell.begin_shapes_rec(index))
    return found


class Pin:
    def __init__(self, net, x, y, side, metal=1):
        self.net, self.x, self.y, self.side, self.metal = net, snap(x), snap(y), side, metal

    def moved(self, transform):
        point = transform * db.DPoint(self.x, self.y)
        return Pin(self.net, point.x, point.y, self.side, self.metal)


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        if cell is None:
            raise SystemExit(f"the kit's PCell library gave no {name}")
        pcells[key] = cell
    return pcells[key]


def ptap_strip(cell, x1, y1, x2, y2):
    """Substrate tie: p+ Activ with contacts every 0.6 um along its length, covered by Metal1."""
    rect(cell, ACTIV, x1, y1, x2, y2)
    rect(cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    rect(cell, M1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    vertical = (y2 - y1) > (x2 - x1)
    length = (y2 - y1) if vertical else (x2 - x1)
    count = max(1, int((length - 0.3) / 0.6) + 1)
    start = (length - 0.6 * (count - 1)) / 2
    for index in range(count):
        along = start + 0.6 * index
        x, y = ((x1 + x2) / 2, y1 + along) if vertical else (x1 + along, (y1 + y2) / 2)
        square(cell, CONT, x, y, 0.16)


def ntap_cell():
    """Well tie drawn here rather than by the kit's ntap1, whose buried layer fails NBL.a where it is turned."""
    if layout.has_cell("ntap"):
        return layout.cell("ntap")
    cell = layout.create_cell("ntap")
    rect(cell, ACTIV, 0, 0, 1.0, 1.0)
    rect(cell, NWELL, -0.31, -0.31, 1.31, 1.31)
    rect(cell, M1, 0.05, 0.05, 0.95, 0.95)
    for x in (0.24, 0.76):
        for y in (0.24, 0.76):
            square(cell, CONT, x, y, 0.16)
    return cell


# DEVICE CELLS
def mos_cell(name, tap=False):
    """One device from the kit's PCell: sources joined below, drains above, gates by a poly bar ending in a contact."""
    kind, width, length, fingers, drain, gate, source = DEVICES[name]
    cell = layout.create_cell(name.replace(".", "_"))
    device = pcell(kind, w=f"{width}u", l=f"{length}u", ng=fingers)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # Narrow fingers get dog-bone contacts, so the strips and the height are read from the PCell itself.
    strips = sorted({shape.bbox().left / 1000 for shape in region(device, M1).merged().each()})
    height = region(device, ACTIV).bbox().top / 1000
    poly_left = region(device, POLY).bbox().left / 1000
    assert len(strips) == fingers + 1, f"{name}: {len(strips)} contact strips for {fingers} fingers"
    sources, drains = strips[0::2], strips[1::2]

    # SOURCE BAR
    for x in sources:
        rect(cell, M1, x, -1.0 if tap else -0.62, x + 0.16, 0.1)
    rect(cell, M1, sources[0], -0.62, sources[-1] + 0.16, -0.38)
    if tap:
        rect(cell, M1, sources[0] - 0.065, -0.85, sources[-1] + 0.225, -0.355)
        ptap_strip(cell, 0, -1.1, strips[-1] + 0.23, -0.74)

    # DRAIN BAR
    for x in drains:
        rect(cell, M1, x, height - 0.1, x + 0.16, height + 0.84)
    rect(cell, M1, drains[0], height + 0.6, drains[-1] + 0.16, height + 0.84)

    # GATE BAR
    contact = strips[-1] + 0.08 + 0.6
    rect(cell, POLY, poly_left, height + 0.1, contact + 0.15, height + 0.4)
    square(cell, CONT, contact, height + 0.25, 0.16)
    via(cell, contact, height + 0.25, 1, 2)
    rect(cell, M1, contact - 0.145, height + 0.105, contact + 0.2, height + 0.395)  # Metal1 area

    # PINS
    pins = [Pin(source, sources[0] + 0.08, -0.5, "down"), Pin(drain, drains[0] + 0.08, height + 0.72, "up"),
            Pin(gate, contact, height + 0.25, "down" if name in GATES_DOWN else "up")]
    for pin in pins[:2]:
        via(cell, pin.x, pin.y, 1, 2)
    for pin in pins:
        pin.metal = 2
    return cell, pins, contact + 0.3


def dummy_cell(name, width, length):
    """A finger whose drain, gate and source are all vss, so LVS drops it."""
    DEVICES[name] = ("nmos", width, length, 1, "vss", "vss", "vss")
    cell, pins, right = mos_cell(name)
    for pin in pins:
        pin.side = "down"
    return cell, pins, right


def pair_cell():
    """The two halves of the pair in one row of fingers, common centroid about the middle tail strip."""
    _, width, length, fingers, _, _, _ = DEVICES["xpair.xa"]
    count = len(PAIR_FINGERS)
    assert PAIR_FINGERS.count("A") == fingers and PAIR_FINGERS.count("B") == DEVICES["xpair.xb"][3]
    height = width / fingers
    cell = layout.create_cell("xpair_fingers")
    cell.insert(db.CellInstArray(pcell("nmos", w=f"{height * count:g}u", l=f"{length}u", ng=count).cell_index(),
                                 db.Trans()))
    pitch = length + 0.38
    strips = [index * pitch + 0.07 for index in range(count + 1)]
    gates = [index * pitch + 0.34 + length / 2 for index in range(count)]

    # STRIP NETS
    # Tail strips alternate with drains, and each drain strip takes the side of the finger to its right.
    nets = []
    for index in range(count + 1):
        if index % 2:
            nets.append("tail")
        else:
            side = PAIR_FINGERS[min(index, count - 1)]
            nets.append({"A": "da", "B": "db"}[side])
    for index, letter in enumerate(PAIR_FINGERS):
        left, right = nets[index], nets[index + 1]
        drain = left if left != "tail" else right
        assert drain == {"A": "da", "B": "db"}[letter], f"finger {index} of the pair sits between the wrong strips"

    # TAIL BAR
    tails = [strips[i] for i in range(count + 1) if nets[i] == "tail"]
    for x in tails:
        rect(cell, M1, x, -1.3, x + 0.16, 0)
    rect(cell, M1, tails[0], -1.3, tails[-1] + 0.16, -1.06)

    # GATE CONTACTS
    # A fingers are contacted above the active, B fingers below.
    levels = {"A": height + 0.24, "B": -0.24}
    for x, letter in zip(gates, PAIR_FINGERS):
        y = levels[letter]
        top, bottom = (y + 0.15, height) if letter == "A" else (0, y - 0.15)
        rect(cell, POLY, x - length / 2, bottom, x + length / 2, top)
        square(cell, CONT, x, y, 0.16)
        via(cell, x, y, 1, 2)
        rect(cell, M1, x - 0.145, y - 0.145, x + 0.145, y + 0.18 if letter == "A" else y - 0.18)  # Metal1 area
    right = strips[-1] + 0.16 + 0.6
    a_gates = [x for x, letter in zip(gates, PAIR_FINGERS) if letter == "A"]
    b_gates = [x for x, letter in zip(gates, PAIR_FINGERS) if letter == "B"]
    rect(cell, M2, a_gates[0], levels["A"] - 0.1, right, levels["A"] + 0.1)
    via(cell, right, levels["A"], 2, 2)
    rect(cell, M2, b_gates[0], levels["B"] - 0.1, b_gates[-1], levels["B"] + 0.1)

    # DRAIN BARS
    # da is joined below db, and each bar ends short of the stubs that rise past it.
    bars = {"da": height + 0.9, "db": height + 1.5}
    for net, y in bars.items():
        xs = [strips[i] + 0.08 for i in range(count + 1) if nets[i] == net]
        for x in xs:
            rect(cell, M1, x - 0.08, height, x + 0.08, y)
            via(cell, x, y, 1, 2)
        rect(cell, M2, xs[0], y - 0.1, xs[-1], y + 0.1)
    da_strips = [strips[i] + 0.08 for i in range(count + 1) if nets[i] == "da"]
    db_strips = [strips[i] + 0.08 for i in range(count + 1) if nets[i] == "db"]
    pins = [Pin("ga", right, levels["A"], "up", 2), Pin("da", da_strips[0], bars["da"], "up", 2),
            Pin("db", db_strips[-1], bars["db"], "up", 2), Pin("gb", b_gates[0], levels["B"], "down", 2),
            Pin("tail", tails[-1] + 0.08, -1.18, "down", 1)]
    via(cell, pins[-1].x, pins[-1].y, 1, 2)
    pins[-1].metal = 2
    return cell, pins, right + 0.3


# UNIT ARRAY
# Every unit finger is one 0.3/20 um device. Sources face a tie strip, drains run in Metal1 to the column's Metal2
# track of their net, and gates reach the vbu track by a poly strip along the finger.
UNIT_W, UNIT_L = 0.3, 20.0
ROW_PITCH = 1.1
GUTTER = 1.36
FINGER = UNIT_L + 0.68
TRACK_NETS = ["vbu", "n6", "n5", "n4", "n3", "n2", "n1", "n0", "narm", "vss"]


def array_plan():
    """Bits placed in pairs that are point-symmetric about the array's centre, so every bit's centroid is the centre."""
    counts = {}
    for name in UNIT_DEVICES:
        _, width, length, fingers, drain, _, _ = DEVICES[name]
        assert abs(width / fingers - UNIT_W) < 1e-9 and length == UNIT_L, f"{name} is not made of unit fingers"
        counts[drain] = counts.get(drain, 0) + fingers
    odd = [net for net, count in counts.items() if count % 2]
    assert len(odd) == 1 and counts[odd[0]] == 1, "exactly one net may have an odd count, and only one finger"
    total = sum(counts.values())
    rows = -(-total // ARRAY_COLUMNS)
    rows += 1 - rows % 2
    cells = rows * ARRAY_COLUMNS
    halves = {net: count // 2 for net, count in counts.items()}
    halves["vss"] = (cells - total) // 2
    first = cells // 2
    plan = [[None] * ARRAY_COLUMNS for _ in range(rows)]
    placed = defaultdict(int)
    for index in range(first):
        open_nets = [n for n in halves if placed[n] < halves[n]]
        net = max(open_nets, key=lambda n: (halves[n] * (index + 1) / first - placed[n], halves[n]))
        placed[net] += 1
        row, column = divmod(index, ARRAY_COLUMNS)
        plan[row][column] = net
        plan[rows - 1 - row][ARRAY_COLUMNS - 1 - column] = net
    plan[rows // 2][ARRAY_COLUMNS // 2] = odd[0]
    return [[*["vss"] * ARRAY_COLUMNS]] + plan + [[*["vss"] * ARRAY_COLUMNS]]


def unit_cell(net):
    """One finger, source at x = 0, drain at the far end, wired to its own column track."""
    cell = layout.create_cell(f"unit_{net}")
    cell.insert(db.CellInstArray(pcell("nmos", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=1).cell_index(), db.Trans()))
    gate_net = "vss" if net == "vss" else "vbu"
    track = track_x(net)
    gate_track = track_x(gate_net)

    # GATE STRIP
    rect(cell, POLY, 0.34, 0.3, UNIT_L + 0.34, 0.73)
    square(cell, CONT, gate_track, 0.58, 0.16)
    rect(cell, M1, 0.45, 0.48, UNIT_L + 0.23, 0.69)
    square(cell, VIA1, gate_track, 0.585, 0.19)

    # DRAIN AND SOURCE
    rect(cell, M1, track - 0.15, 0, UNIT_L + 0.61, 0.3)
    square(cell, VIA1, track, 0.15, 0.19)
    rect(cell, M1, -0.6, 0, 0.23, 0.3)
    return cell


def track_x(net):
    return UNIT_L - 0.25 - TRACK * TRACK_NETS.index(net)


def array_cell():
    plan = array_plan()
    cell = layout.create_cell("xtrim_units")
    units = {}
    rows = len(plan)
    height = rows * ROW_PITCH
    pins = []
    for column in range(ARRAY_COLUMNS):
        flipped = column % 2 == 1
        left = GUTTER + column * (FINGER + GUTTER)
        used = set()
        for row, nets in enumerate(plan):
            net = nets[column]
            used.add(net)
            if net not in units:
                units[net] = unit_cell(net)
            y = row * ROW_PITCH + 0.4
            if flipped:
                transform = db.DCplxTrans(1, 180, True, left + FINGER, y)
            else:
                transform = db.DCplxTrans(1, 0, False, left, y)
            cell.insert(db.DCellInstArray(units[net].cell_index(), transform))
        for net in TRACK_NETS:
            if net in used or net in ("vbu", "vss"):
                x = left + FINGER - track_x(net) if flipped else left + track_x(net)
                rect(cell, M2, x - 0.1, -0.4, x + 0.1, height + 0.4)
                pins.append(Pin(net, x, -0.4, "down", 2))

    # TIE STRIPS
    for gutter in range(ARRAY_COLUMNS + 1):
        x = gutter * (FINGER + GUTTER) + GUTTER / 2
        ptap_strip(cell, x - 0.18, 0, x + 0.18, height + 0.4)
        rect(cell, M1, x - 0.13, -0.7, x + 0.13, 0.1)
        via(cell, x, -0.55, 1, 2)
        pins.append(Pin("vss", x, -0.55, "down", 2))
    return cell, pins, ARRAY_COLUMNS * (FINGER + GUTTER) + GUTTER


# KIT CELL ROW
PIN_SPOTS = {
    "sg13g2_inv_1": {"A": (0.4675, 1.685, "down"), "Y": (0.97, 2.6, "up")},
    "sg13g2_nand2_1": {"B": (0.475, 1.685, "down"), "A": (1.435, 1.685, "down"), "Y": (0.96, 2.6, "up")},
    "sg13g2_nand3_1": {"C": (0.475, 1.6975, "down"), "B": (1.03, 1.6975, "down"), "A": (1.95, 1.6975, "down"),
                       "Y": (1.925, 2.76, "up")},
    "sg13g2_and2_1": {"A": (0.44, 0.68, "down"), "B": (0.975, 1.65, "down"), "X": (2.025, 2.65, "up")},
    "sg13g2_dlygate4sd3_1": {"A": (0.6, 1.745, "down"), "X": (3.84, 2.62, "up")},
}
ROW_HEIGHT = 3.78


def gate_row(title, names, mirrored=()):
    """Kit cells left to right. A "|" places a one-site fill whose centre is the row's axis, and the cells named in
    mirrored are turned over about their own vertical centre line."""
    cell = layout.create_cell(title)
    fill = layout.cell("sg13g2_fill_2")
    cell.insert(db.CellInstArray(fill.cell_index(), db.Trans()))
    pins = [Pin("vss", 0.48, 0.0, "down"), Pin("vdd", 0.48, ROW_HEIGHT, "up")]
    x = fill.bbox().width() / 1000 - 0.48
    for name in names:
        if name == "|":
            site = layout.cell("sg13g2_fill_1")
            cell.insert(db.CellInstArray(site.cell_index(), db.Trans(db.Point(nm(x), 0))))
            AXES[title] = x + 0.24
            x += 0.48
            continue
        kind, nets = GATES[name]
        kit = layout.cell(kind)
        width = (kit.bbox().width() - 480) / 1000
        turned = name in mirrored
        if turned:
            cell.insert(db.CellInstArray(kit.cell_index(), db.Trans(db.Trans.M90, db.Vector(nm(x + width), 0))))
        else:
            cell.insert(db.CellInstArray(kit.cell_index(), db.Trans(db.Point(nm(x), 0))))
        for pin, net in nets.items():
            px, py, side = PIN_SPOTS[kind][pin]
            pins.append(Pin(net, x + (width - px if turned else px), py, side))
        x += width
    cell.insert(db.CellInstArray(fill.cell_index(), db.Trans(db.Point(nm(x), 0))))
    pins += [Pin("vss", x + 0.48, 0.0, "down"), Pin("vdd", x + 0.48, ROW_HEIGHT, "up")]
    for pin in pins:
        via(cell, pin.x, pin.y, 1, 2)
        pin.metal = 2
    return cell, pins, x + 0.96


# DEVICE ROWS
def device_row(title, items, well=False, partners=None):
    """Devices left to right. An item is a device name, ('tap',), ('ntap',) or ('centre', 'tap' or 'ntap').

    Everything left of the centre tap is repeated as a mirror image on its right, with each device replaced by its
    partner, so that matched halves see the same wiring.
    """
    cell = layout.create_cell(title)
    pins, placed = [], []
    x, axis = 0.0, None

    def put(item, transform):
        if item in ("tap", "ntap"):
            tap = pcell("ptap1", w="0.78u", l="0.78u") if item == "tap" else ntap_cell()
            centre = (0.39, 0.39) if item == "tap" else (0.5, 0.5)
            net, side = ("vss", "down") if item == "tap" else ("vdd", "up")
            cell.insert(db.DCellInstArray(tap.cell_index(), transform))
            point = transform * db.DPoint(*centre)
            via(cell, point.x, point.y, 1, 2)
            return [Pin(net, point.x, point.y, side, 2)]
        if item == "pair":
            device, found, _ = pair_cell()
        elif item.startswith("dummy"):
            device, found, _ = dummy_cell(item, *DUMMY[item])
        else:
            device, found, _ = mos_cell(item, tap=item in TIED)
        cell.insert(db.DCellInstArray(device.cell_index(), transform))
        return [pin.moved(transform) for pin in found]

    for item in items:
        if isinstance(item, tuple) and item[0] == "centre":
            axis = x + (0.59 if item[1] == "tap" else 0.9)
            pins += put(item[1], db.DCplxTrans(db.DVector(axis - (0.39 if item[1] == "tap" else 0.5), 0)))
            mirror = db.DCplxTrans(1, 180, True, 2 * axis, 0)
            for name, transform in placed:
                if partners.get(name, name):
                    pins += put(partners.get(name, name), mirror * transform)
            x = 2 * axis
            continue
        if isinstance(item, tuple):
            kind = item[0]
            width, offset = (1.8, 0.2) if kind == "tap" else (2.2, 0.4)
            transform = db.DCplxTrans(db.DVector(x + offset, 0))
            pins += put(kind, transform)
            if axis is None:
                placed.append((kind, transform))
            x += width
            continue
        margin = 0.6 if DEVICES.get(item, ("nmos",))[0] == "nmos" else 0.9
        transform = db.DCplxTrans(db.DVector(x + margin, 0))
        found = put(item, transform)
        pins += found
        if axis is None:
            placed.append((item, transform))
        right = cell.dbbox().right - (x + margin)
        x += right + margin + 0.6
    if well:
        box = cell.dbbox()
        names = [*[item for item in items if isinstance(item, str)], *(partners or {}).values()]
        tallest = max(DEVICES[name][1] / DEVICES[name][3] for name in names if name in DEVICES)
        rect(cell, NWELL, box.left - 0.2, -0.31, box.right + 0.2, tallest + 0.31)
    AXES[title] = axis
    return cell, pins, x


AXES = {}
DUMMY = {"dummy_pair_left": (6, 0.5), "dummy_pair_right": (6, 0.5)}
TIED = {"xpair.xtail", "xtrim.xuhalf", "xtrim.xrefn", "xtrim.xunitd", *(f"xtrim.xboostd{index}" for index in range(len(BOOST_PIECES)))}


# SENSE AMPLIFIER BLOCK
# Side A lies left of the axis at x = 0 and is drawn once, in a cell that is placed again as its mirror image, so every
# wire of a matched net has a twin of the same shape. NMOS row with its pins up, PMOS row above it with its pins down,
# three tracks between them, and the kit cells in a row of their own below the NMOS row. Only the crossings of oa and
# ob, of ma and mb, and the shared nets rst and tp are drawn across the axis.
# name: origin x, nets of the left and right strip, drawing of each ("tie", "bar" or "pin")
LATCH_N = {"xsense.xlna": (-1.66, "oa", "vss", "pin", "tie"),
           "xsense.xroa": (-3.24, "vss", "oa", "tie", "bar"),
           "xsense.xrpa": (-4.82, "vss", "pa", "tie", "pin"),
           "xsense.xda": (-7.02, "vss", "ma", "tie", "pin")}
LATCH_P = {"xsense.xlpa": (-1.66, "pa", "oa", "bar", "pin"),
           "xsense.xia": (-3.71, "tp", "pa", "bar", "pin"),
           "xsense.xtail": (-5.39, "vdd", "tp", "tie", "bar")}
LATCH_TWINS = {"xsense.xlna": "xsense.xlnb", "xsense.xroa": "xsense.xrob", "xsense.xrpa": "xsense.xrpb",
               "xsense.xda": "xsense.xdb", "xsense.xlpa": "xsense.xlpb",
               "xsense.xia": "xsense.xib"}
N_EDGE, P_EDGE = 0.0, 3.52  # channel edges of the two rows' active
TRACKS = {"low": 1.24, "rst": 1.76, "high": 2.28}
TP_Y, MA_Y, TOP_Y = 8.1, 9.1, 10.6
SHIELDS_Y = (8.6, 9.6)  # vdd, either side of the ma link
N_TIE, P_TIE = -2.9, 7.26
OA_BALANCE, OB_BALANCE = 0.2, 0.0  # Metal3 run past the drains, which sets oa's and ob's extracted totals equal
RST_BALANCE = 0.45  # B side's rst track run on toward the axis, which sets rst's coupling to oa and to ob equal
RESET_RISER, RESET_LEVEL = 2.9, -3.36  # rst risers either side of the axis, and the level between kit cells and tie
GATE_BASE = -7.6
EDGE_Y = GATE_BASE - 1.4
VSS_X, VDD_X = 10.2, 9.6
# Kit cells from the axis outward, each with its turn about its own vertical centre line. The output latch's two
# NANDs and their two load twins make the same row on both sides, the nand2 next to the inverter and the nand3 beyond.
SENSE_GATES_A = [("xsense.xsense_a", True), ("xsense.xmirra", False), ("xsense.xclear", True)]
SENSE_GATES_B = [("xsense.xsense_b", False), ("xsense.xset", True), ("xsense.xmirrb", False), ("xsense.xrstg", False),
                 ("sg13g2_fill_1", False)]
SENSE_GATE_EXPORTS = [("xsense.xrstg", "C"), ("xsense.xrstg", "B"), ("xsense.xrstg", "A"), ("xsense.xclear", "C")]


def tie_strip(cell, x1, x2, y, well):
    """Tie strip along a row's outer edge: p+ for the NMOS row, n+ in the well for the PMOS row."""
    if well:
        rect(cell, ACTIV, x1, y, x2, y + 0.36)
        rect(cell, M1, x1 + 0.05, y + 0.05, x2 - 0.05, y + 0.31)
        count = int((x2 - x1 - 0.3) / 0.6) + 1
        start = (x2 - x1 - 0.6 * (count - 1)) / 2
        for index in range(count):
            square(cell, CONT, x1 + start + 0.6 * index, y + 0.18, 0.16)
    else:
        ptap_strip(cell, x1, y, x2, y + 0.36)


def kit_gate(cell, name, left, base, turned):
    """A kit cell at left, turned about its own vertical centre line if asked. Returns its pins by pin name."""
    kind, nets = GATES[name] if name in GATES else (name, {})
    kit = layout.cell(kind)
    width = (kit.bbox().width() - 480) / 1000
    if turned:
        cell.insert(db.CellInstArray(kit.cell_index(), db.Trans(db.Trans.M90, db.Vector(nm(left + width), nm(base)))))
    else:
        cell.insert(db.CellInstArray(kit.cell_index(), db.Trans(db.Point(nm(left), nm(base)))))
    found = {}
    for pin, net in nets.items():
        px, py, _ = PIN_SPOTS[kind][pin]
        found[pin] = Pin(net, left + (width - px if turned else px), base + py, "down", 2)
    return found, width


def latch_finger(cell, name, origin, nets, modes, edge, sign, tie_y):
    """One finger with its gate contacted beside its right strip on the channel side. sign is +1 where the channel
    lies above the row. Returns the gate contact and the strips' pin points."""
    kind, width, length, fingers, drain, gate, source = DEVICES[name]
    if name == "xsense.xtail":
        width /= 2  # halves on both sides of the axis
    assert fingers == 1 and set(nets) == {drain, source}, f"{name}: strips do not match the schematic"
    device = pcell(kind, w=f"{width}u", l=f"{length}u", ng=1)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DCplxTrans(db.DVector(origin, edge - width if sign > 0 else edge))))
    strips = sorted(origin + shape.bbox().left / 1000 for shape in region(device, M1).merged().each())
    poly_left = origin + region(device, POLY).bbox().left / 1000

    def at(t):
        return edge + sign * t

    contact = strips[1] + 0.68
    rect(cell, POLY, poly_left, at(0.1), contact + 0.15, at(0.4))
    square(cell, CONT, contact, at(0.25), 0.16)
    rect(cell, M1, contact - 0.145, at(0.105), contact + 0.2, at(0.395))  # Metal1 area
    via(cell, contact, at(0.25), 1, 2)
    points = {"gate": (gate, contact, at(0.25))}
    for side, x, net, mode in zip(("left", "right"), strips, nets, modes):
        if mode == "tie":
            rect(cell, M1, x, at(0.1 - width), x + 0.16, tie_y)
            continue
        rect(cell, M1, x, at(-0.1), x + 0.16, at(0.84))
        if mode == "pin":
            via(cell, x + 0.08, at(0.72), 1, 2)
        points[side] = (net, x + 0.08, at(0.72))
    return points


def stub(cell, x, y1, y2, via_at=()):
    rect(cell, M2, x - 0.1, min(y1, y2), x + 0.1, max(y1, y2))
    for y in via_at:
        via(cell, x, y, 2, 3)


def link(cell, x1, x2, y, ends=()):
    rect(cell, M3, min(x1, x2) - 0.145, y - 0.145, max(x1, x2) + 0.145, y + 0.145)
    for x in ends:
        via(cell, x, y, 2, 3)


def latch_half():
    """Side A of the latch, its preamplifier loads and their wiring up to the axis."""
    cell = layout.create_cell("latch_half")
    for one, other in LATCH_TWINS.items():
        assert DEVICES[one][:4] == DEVICES[other][:4], f"{one} and {other} differ"
    points = {}
    for rows, edge, sign, tie in ((LATCH_N, N_EDGE, 1, N_TIE + 0.2), (LATCH_P, P_EDGE, -1, P_TIE + 0.2)):
        for name, (origin, left, right, left_mode, right_mode) in rows.items():
            points[name] = latch_finger(cell, name, origin, (left, right), (left_mode, right_mode), edge, sign, tie)

    def x_of(name, role):
        return points[name][role][1]

    # STRIP BARS
    # Each bar joins a drain to its neighbour's strip across the first device's gate contact.
    for name, other, edge, sign in (("xsense.xroa", "xsense.xlna", N_EDGE, 1), ("xsense.xia", "xsense.xlpa", P_EDGE, -1),
                                    ("xsense.xtail", "xsense.xia", P_EDGE, -1)):
        rect(cell, M1, x_of(name, "right") - 0.08, edge + sign * 0.6, x_of(other, "left") + 0.08,
             edge + sign * 0.84)

    n_pin, n_gate = N_EDGE + 0.72, N_EDGE + 0.25
    p_pin, p_gate = P_EDGE - 0.72, P_EDGE - 0.25
    low, rst, high = TRACKS["low"], TRACKS["rst"], TRACKS["high"]

    # LATCH
    stub(cell, x_of("xsense.xlna", "gate"), n_gate, p_gate)  # ob to both gates
    stub(cell, x_of("xsense.xlna", "left"), n_pin, high)
    stub(cell, x_of("xsense.xlpa", "right"), p_pin, n_pin)
    for name in ("xsense.xroa", "xsense.xrpa"):
        stub(cell, x_of(name, "gate"), n_gate, rst, [rst])
    stub(cell, x_of("xsense.xtail", "gate"), p_gate, rst, [rst])
    stub(cell, x_of("xsense.xrpa", "right"), n_pin, low, [low])
    stub(cell, x_of("xsense.xia", "right"), p_pin, low, [low])
    link(cell, x_of("xsense.xrpa", "right"), x_of("xsense.xia", "right"), low)

    # TAIL NODE
    # The halves meet over the top of the PMOS row, below the crossing of ma and mb and apart from it by a vdd shield.
    # tp jumps when the tail turns on, and 1% of unequal coupling into the input gates was already worth a wrong
    # decision.
    tp_x = x_of("xsense.xtail", "right")
    via(cell, tp_x, P_EDGE + 0.5, 1, 2)
    stub(cell, tp_x, P_EDGE + 0.5, TP_Y, [TP_Y])
    shield_x = tp_x - 0.6
    stub(cell, shield_x, P_TIE + 0.18, max(SHIELDS_Y), SHIELDS_Y)
    via(cell, shield_x, P_TIE + 0.18, 1, 2)

    # LOADS
    # The loads reach the input gate over the PMOS row, so that no load wire runs beside the crossing of oa and ob.
    ma_points = [x_of("xsense.xda", "right"), x_of("xsense.xda", "gate")]
    for x in ma_points:
        stub(cell, x, n_pin if x != x_of("xsense.xda", "gate") else n_gate, high, [high])
    link(cell, min(ma_points), max(ma_points), high)
    stub(cell, min(ma_points), high, MA_Y, [MA_Y])
    stub(cell, x_of("xsense.xia", "gate"), p_gate, TOP_Y, [MA_Y])
    link(cell, min(ma_points), x_of("xsense.xia", "gate"), MA_Y)

    # OUTPUT RISER
    # oa falls in Metal4 to its inverter from below the low track, where no pad of it sits beside rst.
    riser = x_of("xsense.xlpa", "right")
    via(cell, riser, n_pin, 2, 4)
    rect(cell, M3, riser - 0.5, n_pin - 0.145, riser + 0.145, n_pin + 0.145)  # Metal3 area
    return cell, points


def sense_block():
    cell = layout.create_cell("sense")
    half, points = latch_half()
    cell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1, 180, True, 0, 0)))

    def x_of(name, role):
        return points[name][role][1]

    low, rst, high = TRACKS["low"], TRACKS["rst"], TRACKS["high"]

    # CROSSINGS
    # oa links its own drains to B's gates on the low track and ob does so on the high track, two pitches apart with
    # nothing between them. Equal totals are not enough here. rst falls just as the latch fires, and 0.024 fF more
    # of rst on oa than on ob started every decision with oa 1.4 mV below ob, which gave wrong decisions at typical
    # and fast_hot. So rst's track on side B runs on by RST_BALANCE, and oa's low track by OA_BALANCE to match
    # the totals again.
    drain_n, drain_p, gate = x_of("xsense.xlna", "left"), x_of("xsense.xlpa", "right"), x_of("xsense.xlna", "gate")
    link(cell, drain_n, -gate, low, [drain_n, drain_p, -gate])
    rect(cell, M3, drain_n - 0.145 - OA_BALANCE, low - 0.145, drain_n, low + 0.145)
    rect(cell, M3, -drain_n, high - 0.145, -drain_n + 0.145 + OB_BALANCE, high + 0.145)
    link(cell, gate, -drain_n, high, [gate, -drain_p, -drain_n])
    ma_x = x_of("xsense.xia", "gate")
    tp_x = x_of("xsense.xtail", "right")
    link(cell, tp_x, -tp_x, TP_Y)
    for y in SHIELDS_Y:
        link(cell, tp_x - 0.6, -tp_x + 0.6, y)
    rst_ends = (x_of("xsense.xtail", "gate"), x_of("xsense.xroa", "gate"))
    for sign in (-1, 1):
        link(cell, -sign * rst_ends[0], -sign * rst_ends[1], rst)
    rect(cell, M3, -rst_ends[1] - RST_BALANCE, rst - 0.145, -rst_ends[1], rst + 0.145)

    # WELL AND TIES
    p_left = LATCH_P["xsense.xtail"][0]
    tie_strip(cell, -VSS_X - 0.2, VSS_X + 0.2, N_TIE, False)
    tie_strip(cell, p_left - 0.2, -p_left + 0.2, P_TIE, True)
    rect(cell, NWELL, p_left - 0.56, P_EDGE - 0.55, -p_left + 0.56, P_TIE + 0.67)
    for sign in (-1, 1):
        rect(cell, M1, sign * (-p_left - 0.1), P_TIE + 0.05, sign * (VDD_X + 0.145), P_TIE + 0.31)

    # GATES
    gate_pins = {}
    kit_gate(cell, "sg13g2_fill_2", -0.48, GATE_BASE, False)
    edges = []
    for side, order in (("A", SENSE_GATES_A), ("B", SENSE_GATES_B)):
        cursor = 0.48
        for name, turned in order:
            width = (layout.cell(GATES[name][0] if name in GATES else name).bbox().width() - 480) / 1000
            left = -cursor - width if side == "A" else cursor
            found, _ = kit_gate(cell, name, left, GATE_BASE, turned)
            gate_pins.update({(name, pin): moved for pin, moved in found.items()})
            cursor += width
        while cursor < VSS_X + 0.5:
            kit_gate(cell, "sg13g2_fill_2", -cursor - 0.96 if side == "A" else cursor, GATE_BASE, False)
            cursor += 0.96
        edges.append(cursor)
    for pin in gate_pins.values():
        via(cell, pin.x, pin.y, 1, 2)

    # OUTPUT RISERS
    for name, sign in (("xsense.xsense_a", -1), ("xsense.xsense_b", 1)):
        pin = gate_pins[(name, "A")]
        riser = sign * abs(drain_p)
        via(cell, pin.x, pin.y, 2, 4)
        for layer in (M2, M3):
            rect(cell, layer, pin.x - sign * 0.145, pin.y - 0.145, pin.x - sign * 0.355, pin.y + 0.145)  # area
        rect(cell, M4, min(riser, pin.x) - 0.1, pin.y, max(riser, pin.x) + 0.1, N_EDGE + 0.72)

    # RESET
    # rst stays out of the middle of the channel, where oa and ob cross. Each half of its track serves only its own
    # side's gates and is fed by a Metal4 riser of its own from a Metal3 level in the gap above the kit cells. With
    # the track across the axis between the crossings, rst took 1.6 fF of oa and of ob, and its fall pushed both
    # down just as the latch fired, which cost about 0.6 ns at slow_cold.
    # The level and its stub down to the nand3 are mirrored on side A, where the stub ends open. Drawn on side B
    # alone they gave mb 0.017 fF more of rst than ma, and rst's fall then shifted ma - mb by about 0.3 mV.
    reset = gate_pins[("xsense.xrstg", "Y")]
    jog = snap(reset.x + 0.715)
    rect(cell, M2, reset.x - 0.145, reset.y - 0.145, jog + 0.145, reset.y + 0.145)
    for x in (-jog, jog):
        stub(cell, x, reset.y, RESET_LEVEL, [RESET_LEVEL])
    link(cell, -jog, jog, RESET_LEVEL)
    for x in (-RESET_RISER, RESET_RISER):
        via(cell, x, RESET_LEVEL, 3, 4)
        via(cell, x, rst, 3, 4)
        rect(cell, M4, x - 0.1, RESET_LEVEL, x + 0.1, rst)

    # Gate-only nets run in Metal3 over the kit cells.
    levels = {"pd_n": GATE_BASE + 1.1, "oa_n": GATE_BASE + 2.2, "ob_n": GATE_BASE + 2.2,
              "dec": GATE_BASE + 2.76, "dec_n": GATE_BASE + 3.3}
    for net, y in levels.items():
        ends = [pin for pin in gate_pins.values() if pin.net == net]
        xs = [pin.x for pin in ends]
        rect(cell, M3, min(xs) - 0.145, y - 0.145, max(xs) + 0.145, y + 0.145)
        for pin in ends:
            if abs(pin.y - y) < 0.5:
                # A short stub is as wide as its pads, to leave no notch, and reaches a little higher for its area.
                rect(cell, M2, pin.x - 0.145, min(pin.y, y), pin.x + 0.145, max(pin.y, y) + 0.25)
            else:
                rect(cell, M2, pin.x - 0.1, min(pin.y, y), pin.x + 0.1, max(pin.y, y))
            via(cell, pin.x, y, 2, 3)

    # SUPPLY COLUMNS
    outside = []
    for sign in (-1, 1):
        x = sign * VSS_X
        stub(cell, x, N_TIE + 0.18, EDGE_Y)
        for y in (N_TIE + 0.18, GATE_BASE):
            via(cell, x, y, 1, 2)
        x = sign * VDD_X
        stub(cell, x, P_TIE + 0.18, EDGE_Y)
        for y in (P_TIE + 0.18, GATE_BASE + ROW_HEIGHT):
            via(cell, x, y, 1, 2)
        outside += [Pin("vss", sign * VSS_X, EDGE_Y, "down", 2), Pin("vdd", sign * VDD_X, EDGE_Y, "down", 2)]

    # EXPORTS
    for key in SENSE_GATE_EXPORTS:
        pin = gate_pins[key]
        top = max([pin.y] + [y for net, y in levels.items() if net == pin.net])
        stub(cell, pin.x, top, EDGE_Y)
        via(cell, pin.x, EDGE_Y, 2, 2)
        outside.append(Pin(pin.net, pin.x, EDGE_Y, "down", 2))
    for x, net in ((ma_x, "ma"), (-ma_x, "mb")):
        via(cell, x, TOP_Y, 2, 2)
        outside.append(Pin(net, x, TOP_Y, "up", 2))
    AXES["sense"] = 0.0
    return cell, outside, edges[1]

# LATCH DELAY
# The resistor lies along the row with its clk_slow end right below the input of xfirei, and the clk_slow stub rises
# straight from that end to the gate, outside the channel router. The via stack to the capacitor's top plate stands on
# the same end, and the capacitor lies beside it, with its bottom plate tied to vss from its lower left corner.
DELAY_RESISTOR = ("xsense.xfirer", 0.5, 40.0, "clk_b", "clk_slow")
DELAY_CAPACITOR = ("xsense.xfirec", 5.1, 5.1, "clk_slow", "vss")
DIRECT_NETS = {"clk_slow"}
RESERVED = defaultdict(list)  # Metal4 pads inside a row, which no trunk may cross


def delay_row(slow_x):
    cell = layout.create_cell("delay")
    _, width, length, first, second = DELAY_RESISTOR
    resistor = pcell("rppd", w=f"{width}u", l=f"{length}u")
    turn = db.DCplxTrans(1, 270, False, slow_x + 0.28, 0.7)
    cell.insert(db.DCellInstArray(resistor.cell_index(), turn))
    ends = [turn * db.DPoint(width / 2, -0.28), turn * db.DPoint(width / 2, length + 0.28)]
    pins = []
    for net, end in zip((second, first), ends):
        via(cell, end.x, end.y, 1, 2)
        pins.append(Pin(net, end.x, end.y, "up", 2))

    # CAPACITOR
    _, side, _, top_net, bottom_net = DELAY_CAPACITOR
    capacitor = pcell("cmim", w=f"{side}u", l=f"{side}u")
    island_x, island_y = ends[0].x, ends[0].y
    x0, y0 = island_x - side - 1.8, island_y - side / 2
    cell.insert(db.DCellInstArray(capacitor.cell_index(), db.DCplxTrans(db.DVector(x0, y0))))
    rect(cell, M5, island_x - 0.5, island_y - 0.5, island_x + 0.5, island_y + 0.5)
    square(cell, TV1, island_x, island_y, 0.42)
    rect(cell, TM1, x0 + 0.54, island_y - 0.82, island_x + 0.86, island_y + 0.82)
    square(cell, V4, island_x, island_y, 0.19)
    via(cell, island_x, island_y, 2, 4)
    for layer in (M3, M4):
        rect(cell, layer, island_x - 0.145, island_y - 0.3, island_x + 0.145, island_y + 0.3)  # Metal3 and Metal4 area

    tie_x, tie_y = x0 - 0.1, y0 - 1.1
    rect(cell, M5, x0 - 0.6, y0 - 1.6, x0 + 0.4, y0 - 0.6)
    square(cell, V4, tie_x, tie_y, 0.19)
    via(cell, tie_x, tie_y, 2, 4)
    for layer in (M3, M4):
        rect(cell, layer, tie_x - 0.145, tie_y - 0.3, tie_x + 0.145, tie_y + 0.3)
    pins.append(Pin(bottom_net, tie_x, tie_y, "down", 2))
    assert top_net == second
    RESERVED["delay"] += [(island_x, island_y), (tie_x, tie_y)]
    return cell, pins, ends[1].x + 1.0


# The steering switches lie under the pair, side A's left of the axis and side B's mirrored on its right, with their
# drains facing the pair and their gates and sinks facing the array, so da and db each run only over their own half.
SWITCH_ROW = [("tap",), "xtrim.xa6", "xtrim.xa5", "xtrim.xa4", ("tap",), "xtrim.xa3", "xtrim.xa2", "xtrim.xa1",
              "xtrim.xa0", "xtrim.xarmsa", ("centre", "tap"), "xtrim.xhalfb", ("tap",)]
SWITCH_PARTNERS = {**{f"xtrim.xa{bit}": f"xtrim.xb{bit}" for bit in range(7)}, "xtrim.xarmsa": "xtrim.xarmsb"}
GATES_DOWN = {*SWITCH_PARTNERS, *SWITCH_PARTNERS.values(), "xtrim.xhalfb"}
PAIR_ROW = [("tap",), "dummy_pair_left", "pair", "dummy_pair_right", ("tap",)]
TRIM_PMOS_ROW = [("ntap",), "xtrim.xrefd", "xtrim.xrefc", "xtrim.xpdp", ("ntap",),
            "xtrim.xboostc0", ("ntap",), "xtrim.xboostc1", "xtrim.xboostp", ("ntap",)]
REFERENCE_ROW = [("tap",), "xtrim.xunitd", ("tap",), "xtrim.xboostn", "xpair.xtail", ("tap",), "xtrim.xrefn",
                 "xtrim.xpdn", "xpdtail", "xtrim.xarmsv", "xtrim.xhalfv", ("tap",), "xtrim.xuhalf"]
BOOST_ROWS = [[("tap",), f"xtrim.xboostd{index}", ("tap",)] for index in range(len(BOOST_PIECES))]
MATCHED_NETS = [("oa", "ob"), ("pa", "pb"), ("ma", "mb"), ("oa_n", "ob_n"), ("da", "db"), ("ga", "gb")]
QUIET_NETS = {"da", "db", "ma", "mb"}
JOINED_NETS = {"da", "db"}  # the preamplifier's nodes, whose capacitance sets its settling
PARTNER_NETS = {**dict(MATCHED_NETS), **{other: one for one, other in MATCHED_NETS}}
TRIM_GATES = [*[f"xtrim.x{kind}{bit}" for bit in range(6, -1, -1) for kind in "ij"],
              "xtrim.xside", "xtrim.xarmn", "xtrim.xarma", "xtrim.xarmb", "xtrim.xhalfn", "xtrim.xcentren"]
FIRE_GATES = ["xpdinv", "xsense.xfireb", "xsense.xfirei"]


# CHECKS
def check_stubs(title, pins):
    """Stubs of different nets closer than a track pitch must leave their row in opposite directions, apart."""
    for one in pins:
        for other in pins:
            if one is other or abs(one.x - other.x) >= TRACK - 1e-6 or (one.net == other.net and one.x == other.x):
                continue
            if one.side == "up" and other.side == "down" and other.y < one.y - 0.4:
                continue
            if one.side == "down" and other.side == "up" and other.y > one.y + 0.4:
                continue
            raise SystemExit(f"{title}: stubs of {one.net} and {other.net} at ({one.x:.3f}, {one.y:.3f}) and "
                             f"({other.x:.3f}, {other.y:.3f}) would meet")


# ASSEMBLY
def main():
    layout.read(STDCELL_GDS)
    top = layout.create_cell("core")

    # ROWS
    # The kit cells of the latch delay sit right below the nand3 that takes clk and clk_late, and the resistor's
    # clk_slow end right below xfirei. The switch row is turned over above the pair, so da and db meet the switch
    # drains in the one channel between them, and the sink tracks of the array above face the switches' sources.
    # The pair's centre strip lies on the switch row's axis.
    sense, fire_gates = sense_block(), gate_row("fire_gates", FIRE_GATES)
    late = {cell.name: next(pin.x for pin in pins if pin.net == "clk_late") for cell, pins, _ in (sense, fire_gates)}
    AXES["fire_gates"] = AXES["delay"] = late["fire_gates"] - late["sense"]
    delay = delay_row(next(pin.x for pin in fire_gates[1] if pin.net == "clk_slow"))
    pair = device_row("pair", PAIR_ROW)
    first_da = next(pin.x for pin in pair[1] if pin.net == "da")
    AXES["pair"] = first_da + len(PAIR_FINGERS) / 2 * (DEVICES["xpair.xa"][2] + 0.38)
    rows = [*(device_row(f"boost{index}", items) for index, items in enumerate(BOOST_ROWS)),
            device_row("reference", REFERENCE_ROW), pair, device_row("switches", SWITCH_ROW, partners=SWITCH_PARTNERS),
            array_cell(), gate_row("trim_gates", TRIM_GATES), device_row("trim_pmos", TRIM_PMOS_ROW, well=True),
            delay, fire_gates, sense]
    flipped = [cell.name in ("switches", "trim_pmos") for cell, _, _ in rows]
    for (cell, pins, _), flip in zip(rows, flipped):
        check_stubs(cell.name, pins)
        if flip:
            for pin in pins:
                pin.y = -pin.y
                pin.side = {"up": "down", "down": "up"}[pin.side]

    # CHANNEL PLAN
    # Each row sends its pins up or down into a half channel of its own, so stubs from two rows never meet. A joined
    # net that both rows send into one channel takes a single track in the upper half, which the lower row's stubs
    # reach across the lower half, so it needs no trunk.
    halves, carried = [], []
    for index in range(len(rows) + 1):
        below = [pin for pin in rows[index - 1][1] if pin.side == "up" and pin.net not in DIRECT_NETS] if index else []
        above = [pin for pin in rows[index][1] if pin.side == "down" and pin.net not in DIRECT_NETS] \
            if index < len(rows) else []
        joined = JOINED_NETS & {pin.net for pin in below} & {pin.net for pin in above}
        carried.append([pin for pin in below if pin.net in joined])
        halves.append(([pin for pin in below if pin.net not in joined], above))
    net_halves = defaultdict(int)
    for below, above in halves:
        for group in (below, above):
            for net in {pin.net for pin in group}:
                net_halves[net] += 1
    trunks = sorted(net for net, count in net_halves.items() if count > 1)
    axis = ROW_LEFT + max(AXES[cell.name] - cell.dbbox().left for cell, _, _ in rows if AXES.get(cell.name) is not None)
    lefts = [axis - AXES[cell.name] if AXES.get(cell.name) is not None else ROW_LEFT for cell, _, _ in rows]

    # PLACEMENT
    y = 0.0
    tracks = defaultdict(list)
    shields = []
    reserved = []
    for index in range(len(rows) + 1):
        below, above = halves[index]
        for shift, group_pins, extra in ((0.0, below, []), (lefts[index] if index < len(rows) else 0.0, above,
                                                            carried[index])):
            order = list(dict.fromkeys(pin.net for pin in sorted(group_pins, key=lambda pin: pin.x)))
            sides = {net: {pin.x + shift < axis for pin in group_pins if pin.net == net} for net in order}
            done = set()
            for net in order:
                partner = PARTNER_NETS.get(net)
                if net in done:
                    continue
                crossing = partner in order and not (len(sides[net]) == 1 and len(sides[partner]) == 1
                                                     and sides[net] != sides[partner])
                quiet = net in QUIET_NETS
                if crossing:
                    # Matched nets that both cross the axis run between vss shields, so each sees the same
                    # neighbours. The preamplifier's nets get a shield between them too, and two pitches to each
                    # shield, so their wires add little capacitance and none from one side to the other.
                    group = [pin for pin in group_pins if pin.net in (net, partner)]
                    sequence = ("vss", net, "vss", partner, "vss") if quiet else ("vss", net, partner, "vss")
                    for one in sequence:
                        y += 2 * TRACK if quiet and one != sequence[0] else TRACK
                        tracks[one].append((y, [pin for pin in group_pins if pin.net == one] if one != "vss" else []))
                        if one == "vss":
                            shields.append((y, group, shift))
                    done |= {net, partner}
                    continue
                y += 2 * TRACK if quiet else TRACK
                for one in (net, partner):
                    if one == net or (partner in order and len(sides[net]) == 1 and len(sides[partner]) == 1
                                      and sides[net] != sides[partner]):
                        tracks[one].append((y, [pin for pin in group_pins + extra if pin.net == one]))
                        done.add(one)
                if quiet:
                    y += TRACK
            y += TRACK
        if index == len(rows):
            break
        cell, pins, width = rows[index]
        box = cell.dbbox()
        bottom, height = (-box.top, box.height()) if flipped[index] else (box.bottom, box.height())
        y += ROW_GAP - bottom
        left = lefts[index]
        transform = db.DCplxTrans(1, 0, flipped[index], left, y)
        top.insert(db.DCellInstArray(cell.cell_index(), transform))
        reserved += [transform * db.DPoint(x, y) for x, y in RESERVED[cell.name]]
        for pin in pins:
            pin.x, pin.y = snap(pin.x + left), snap(pin.y + y)
        y += bottom + height + ROW_GAP

    for net in DIRECT_NETS:
        ends = [pin for _, pins, _ in rows for pin in pins if pin.net == net]
        assert len(ends) == 2 and abs(ends[0].x - ends[1].x) < 1e-6, f"{net} is not a straight stub"
        rect(top, M2, ends[0].x - 0.1, min(pin.y for pin in ends), ends[0].x + 0.1, max(pin.y for pin in ends))

    # TRUNKS
    # Each net that meets more than one half channel gets a Metal4 trunk near the middle of its pins. Trunks that
    # share a stretch of height are set a track pitch apart.
    trunk_x, spans = {}, [(point.x, point.y - 0.5, point.y + 0.5) for point in reserved]

    def free(x, low, high):
        return all(abs(x - other) >= TRACK or high < other_low or low > other_high for other, other_low, other_high in spans)

    def reach(net):
        ys = [track_y for track_y, _ in tracks[net]]
        return min(ys) - 0.6, max(ys) + 0.6

    # Matched nets get trunks mirrored about the latch's axis.
    for one, other in MATCHED_NETS:
        if one not in trunks or other not in trunks:
            continue
        xs = sorted(pin.x for _, pins in tracks[one] for pin in pins)
        offset = snap(abs(axis - xs[len(xs) // 2])) + 0.25
        sign = -1 if xs[len(xs) // 2] < axis else 1
        low = min(reach(one)[0], reach(other)[0])
        high = max(reach(one)[1], reach(other)[1])
        while not (free(axis - offset, low, high) and free(axis + offset, low, high)):
            offset += TRACK
        for net, x in ((one, axis + sign * offset), (other, axis - sign * offset)):
            trunk_x[net] = x
            spans.append((x, low, high))

    for net in sorted(trunks, key=lambda n: -len(tracks[n])):
        if net in trunk_x:
            continue
        ys = [track_y for track_y, _ in tracks[net]]
        low, high = min(ys) - 0.6, max(ys) + 0.6
        xs = sorted(pin.x for _, pins in tracks[net] for pin in pins)
        wanted = snap(xs[len(xs) // 2]) + 0.25
        for step in range(400):
            x = wanted + TRACK * (step // 2 + 1) * (1 if step % 2 else -1) if step else wanted
            if all(abs(x - other) >= TRACK or high < other_low or low > other_high
                   for other, other_low, other_high in spans):
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")
        trunk_x[net] = x
        spans.append((x, low, high))

    # ROUTING
    labelled = set()
    for net, entries in sorted(tracks.items()):
        for track_y, pins in entries:
            if not pins:
                continue
            xs = [pin.x for pin in pins]
            start = min(xs + [trunk_x.get(net, min(xs))])
            end = max(xs + [trunk_x.get(net, max(xs))])
            if end - start < 0.6:
                # Short tracks grow away from the axis, so a matched pair stays mirrored.
                if start < axis:
                    start = end - 0.6
                else:
                    end = start + 0.6
            rect(top, M3, start - 0.145, track_y - 0.145, end + 0.145, track_y + 0.145)  # as wide as the via pads
            landed = []
            for pin in sorted(pins, key=lambda pin: pin.x):
                rect(top, M2, pin.x - 0.1, min(pin.y, track_y), pin.x + 0.1, max(pin.y, track_y))
                if landed and pin.x - landed[-1] < 0.45:
                    # A second via would stand too close to the last one, so the stub joins that pad instead.
                    rect(top, M2, landed[-1], track_y - 0.145, pin.x + 0.145, track_y + 0.145)
                    continue
                via(top, pin.x, track_y, 2, 3)
                landed.append(pin.x)
            if net in trunk_x:
                via(top, trunk_x[net], track_y, 3, 4)
            if net in PORTS and net not in labelled:
                labelled.add(net)
                rect(top, M3_PIN, start - 0.1, track_y - 0.1, start + 0.3, track_y + 0.1)
                top.shapes(layout.layer(*M3_TEXT)).insert(db.Text(net, nm(start + 0.1), nm(track_y)))
        if net in trunk_x:
            ys = [track_y for track_y, _ in entries]
            rect(top, M4, trunk_x[net] - 0.145, min(ys) - 0.3, trunk_x[net] + 0.145, max(ys) + 0.3)
    for track_y, group, _ in shields:
        xs = [pin.x for pin in group] + [trunk_x[pin.net] for pin in group if pin.net in trunk_x]
        start, end = min(xs + [trunk_x["vss"]]) - 0.3, max(xs + [trunk_x["vss"]]) + 0.3
        rect(top, M3, start, track_y - 0.145, end, track_y + 0.145)
        via(top, trunk_x["vss"], track_y, 3, 4)
    missing = [port for port in PORTS if port not in labelled]
    if missing:
        raise SystemExit(f"ports with no wire to label: {missing}")

    # OUTPUT
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um, written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    main()
