# gain_core drawn from the IHP SG13G2 PCells: $PYTHON_EXE layout/gain_core.py OUT.gds
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

MIM_LIMIT = 60000.0

# switches: inverting-side device, twin, type, w in um over all fingers, fingers, row, slot,
# (drain, gate, source) of the device and of its twin
SWITCHES = [
    ("sw3", "sw3d", "nmos", 12, 2, "amp", 0, ("a_inn", "p2a", "a_out"), ("a_inp", "p2a", "vmm")),
    ("sw1", "sw1d", "nmos", 4, 1, "amp", 1, ("c1_bot", "ps", "bp"), ("c1d_bot", "ps", "bn")),
    ("sw2", "sw2d", "nmos", 4, 1, "amp", 2, ("c1_bot", "pr", "vbr"), ("c1d_bot", "pr", "vbr")),
    ("sw4", "sw4d", "nmos", 2, 1, "amp", 3, ("c2_bot", "p1d", "a_out"), ("c2d_bot", "p1d", "vmm")),
    ("sw5", "sw5d", "nmos", 2, 1, "amp", 4, ("c2_bot", "p2d", "vmm"), ("c2d_bot", "p2d", "vmm")),
    ("sw4_p", "sw4d_p", "pmos", 4, 1, "amp", 5, ("a_out", "p1d_b", "c2_bot"), ("vmm", "p1d_b", "c2d_bot")),
    ("sw5_p", "sw5d_p", "pmos", 4, 1, "amp", 6, ("vmm", "p2d_b", "c2_bot"), ("vmm", "p2d_b", "c2d_bot")),
    ("sw7", "sw7d", "nmos", 2, 1, "hold", 0, ("s_inn", "ra", "s_out"), ("s_inp", "ra", "vmm")),
    ("sw9", "sw9d", "nmos", 2, 1, "hold", 1, ("cf_bot", "ph", "s_out"), ("cfd_bot", "ph", "vmm")),
    ("sw9_p", "sw9d_p", "pmos", 4, 1, "hold", 2, ("s_out", "ph_b", "cf_bot"), ("vmm", "ph_b", "cfd_bot")),
    ("sw8", "sw8d", "nmos", 2, 1, "hold", 3, ("cf_bot", "rd", "vmm"), ("cfd_bot", "rd", "vmm")),
    ("sw6", "sw6d", "nmos", 2, 1, "hold", 4, ("csh_bot", "p1a", "a_out"), ("cshd_bot", "p1a", "vmm")),
    ("sw6_p", "sw6d_p", "pmos", 4, 1, "hold", 5, ("a_out", "p1a_b", "csh_bot"), ("vmm", "p1a_b", "cshd_bot")),
]
SLOT_PITCH = 8.0
GATE_L = 0.45
FINGER_PITCH = 0.38 + GATE_L

# The hold row starts where sw7's drain lands on the s_inn wire of the inner column, and its
# other drops then clear the Metal4 columns of the hold array by 0.7 um.
ROW_START = {"amp": 16.0, "hold": 22.02}

# Metal2 tracks beside each row, nearest first, as (inverting side, twin side)
AMP_TRACKS = [("a_out", "vmm"), ("vmm", "vmm"), ("vbr", "vbr"), ("bp", "bn"),
              ("c2_bot", "c2d_bot"), ("c1_bot", "c1d_bot")]
PHASE_TRACKS = [("vss", "vss"), ("vdd", "vdd"), ("ps", "ps"), ("pr", "pr"), ("p2a", "p2a"),
                ("p1d", "p1d"), ("p1d_b", "p1d_b"), ("p2d", "p2d"), ("p2d_b", "p2d_b"),
                ("p1a", "p1a"), ("p1a_b", "p1a_b"), ("ra", "ra"), ("rd", "rd"), ("ph", "ph"),
                ("ph_b", "ph_b"), ("vdd", "vdd"), ("vss", "vss")]
HOLD_TRACKS = [("a_out", "vmm"), ("s_out", "vmm"), ("vmm", "vmm"), ("cf_bot", "cfd_bot"),
               ("csh_bot", "cshd_bot"), ("s_inn", "s_inp"), ("vss", "vss")]
TRACK_PITCH = 1.5
TRACK_W = 0.5

# port wires down to the bottom edge, inverting side at +x; vss comes down the ring's legs
PORT_LANES = {+1: ["bp", "a_out", "s_out", "vbr", "ps", "pr", "p2a", "p1d", "p2d", "ra"],
              -1: ["bn", "vmm", "vdd", "p1d_b", "p2d_b", "p1a", "p1a_b", "rd", "ph", "ph_b", "p2a_b"]}
LANE_X = 84.0
LANE_PITCH = 3.0

# capacitor units and dummy strips
UNIT = 18.2
PITCH = 20.7
GAP = PITCH - UNIT
STRIP = 2.4
TWIN = {"A": "B", "B": "A", "C": "D", "D": "C", "x": "x", "S": "s", "s": "S", "F": "f", "f": "F"}

# amplifier array, top row first: A is C1, B is C1', C is C2, D is C2', x a dummy on vss
ARRAY = [
    "BABABABABABA",
    "ABABABABABAB",
    "BABABABABABA",
    "ABABABABABAB",
    "BABABABABABA",
    "ABABAxxBABAB",
    "BABABDCABABA",
    "ABABABABABAB",
    "BABABABABABA",
    "ABABABABABAB",
    "BABABABABABA",
    "ABABABABABAB",
]
N = len(ARRAY)
ARRAY_UNITS = {"A": ("a_inn", "c1_bot"), "B": ("a_inp", "c1d_bot"), "C": ("a_inn", "c2_bot"),
               "D": ("a_inp", "c2d_bot"), "x": ("vss", "vss")}
ARRAY_COUNT = {"A": 70, "B": 70, "C": 1, "D": 1, "x": 2}
TM2_OFFSET = {"a_inn": -5.0, "a_inp": 5.0, "vss": 0.0}
M4_OFFSET = {"c1_bot": -6.0, "c1d_bot": 6.0, "c2_bot": -2.5, "c2d_bot": 2.5}
INPUT_X = PITCH / 2 + TM2_OFFSET["a_inn"]

# Metal4 links from C2 and C2' down to their switches, by column
LINKS = {"c2_bot": N // 2, "c2d_bot": N // 2 - 1}

# sample-and-hold array, top row first, split at the axis by the channel of the input wires:
# S is Csh, F is Cf, s is Csh', f is Cf'
HOLD = [
    "sfs|SFS",
    "fsf|FSF",
    "fsf|FSF",
    "sfs|SFS",
]
HOLD_UNITS = {"S": ("s_inn", "csh_bot"), "F": ("s_inn", "cf_bot"),
              "s": ("s_inp", "cshd_bot"), "f": ("s_inp", "cfd_bot")}
HOLD_COUNT = {"S": 6, "F": 6, "s": 6, "f": 6}
HOLD_M4_OFFSET = {"csh_bot": -4.0, "cf_bot": 4.0, "cshd_bot": -4.0, "cfd_bot": 4.0}
HOLD_X = 13.9
HOLD_Y = 10.9
HOLD_BUS_Y = 3.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PAD_BELOW = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 0.7, "TopVia2": 1.9}
PAD_ABOVE = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.7, "TopVia1": 1.9, "TopVia2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("gain_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
text = {name: layout.layer(LAYERS[name][0], 25) for name in METALS}


# drawing
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, trans=None):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if trans is not None:
        box = box.transformed(trans)
    top.shapes(index[layer]).insert(pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high)):
        via = VIAS[level]
        square(via, x, y, VIA_SIZE[via])
        square(METALS[level], x, y, PAD_BELOW[via])
        square(METALS[level + 1], x, y, PAD_ABOVE[via])


def label(metal, x, y, name):
    top.shapes(text[metal]).insert(pya.DText(name, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def mim_area():
    region = pya.Region(top.begin_shapes_rec(index["MIM"]))
    region.merge()
    return region.area() * layout.dbu ** 2


def tv2_pair(x, y):
    for dy in (-1.0, 1.0):
        square("TopVia2", x, y + dy, 0.9)


def v4_quad(x, y):
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            square("Via4", x + dx, y + dy, 0.19)


def v3_pair(x, y):
    for dx in (-0.205, 0.205):
        square("Via3", x + dx, y, 0.19)
    rect("Metal3", x - 0.5, y - 0.3, x + 0.5, y + 0.3)
    rect("Metal4", x - 0.5, y - 0.3, x + 0.5, y + 0.3)


# Metal2 tracks
class Track:
    def __init__(self, net, side, y, pair):
        self.net, self.side, self.y, self.pair = net, side, y, pair
        self.xs = []

    def draw(self):
        if self.xs:
            rect("Metal2", min(self.xs) - 0.3, self.y - TRACK_W / 2, max(self.xs) + 0.3, self.y + TRACK_W / 2)


def make_tracks(pairs, y_first, step):
    tracks = []
    for number, pair in enumerate(pairs):
        inverting, twin = pair
        y = y_first + number * step
        if inverting == twin:
            tracks.append(Track(inverting, 0, y, pair))
            continue
        tracks.append(Track(inverting, +1, y, pair))
        tracks.append(Track(twin, -1, y, pair))
    return tracks


def nearest_track(tracks, net, side):
    for track in tracks:
        if track.net == net and track.side in (0, side):
            return track
    raise SystemExit("gain_core: no track for %s on side %+d" % (net, side))


def twin_track(tracks, pair, side):
    # a switch and its twin always land on the two halves of one pair, so their wiring mirrors
    for track in tracks:
        if track.pair == pair and track.side in (0, side):
            return track
    raise SystemExit("gain_core: no track pair %s" % (pair,))


def drop(x, y_from, track):
    rect("Metal3", x - 0.15, y_from, x + 0.15, track.y)
    stack(x, track.y, "Metal2", "Metal3")
    track.xs.append(x)


# matching
def check_matching(name, units, count, centred, shared):
    # units: (letter, x, y) about the axis x = 0
    where = {(round(x, 3), round(y, 3)): letter for letter, x, y in units}
    for (x, y), letter in where.items():
        if where.get((round(-x, 3), y)) != TWIN[letter]:
            raise SystemExit("%s: %s at (%.2f, %.2f) has no twin mirrored about the axis" % (name, letter, x, y))

    centroid = {}
    for letter, wanted in count.items():
        points = [(x, y) for unit, x, y in units if unit == letter]
        if len(points) != wanted:
            raise SystemExit("%s: %d units of %s, not %d" % (name, len(points), letter, wanted))
        centroid[letter] = (sum(p[0] for p in points) / wanted, sum(p[1] for p in points) / wanted)

    # one database unit between centroids that must agree
    for letter, (x0, y0, reach) in centred.items():
        x, y = centroid[letter]
        if abs(x - x0) > reach + layout.dbu or abs(y - y0) > reach + layout.dbu:
            raise SystemExit("%s: centroid of %s at (%.3f, %.3f), not at (%.3f, %.3f)" % (name, letter, x, y, x0, y0))
    for first, second in shared:
        (x1, y1), (x2, y2) = centroid[first], centroid[second]
        if abs(x1 - x2) > layout.dbu or abs(y1 - y2) > layout.dbu:
            raise SystemExit("%s: centroids of %s and %s differ by (%.3f, %.3f)" % (name, first, second, x2 - x1, y2 - y1))


# dummy strips
def strip(x1, y1, x2, y2):
    place(pcell("cmim", {"w": "%gu" % round(x2 - x1, 3), "l": "%gu" % round(y2 - y1, 3)}),
          pya.DCplxTrans(1, 0, False, x1, y1))


def dummy_ring(x1, y1, x2, y2, rows):
    # strips on vss round the units in x1..x2, y1..y2, with legs of TopMetal2 and Metal4 over the
    # side strips that tie both plates of every strip
    outer = GAP + STRIP
    y_low, y_high = y1 - GAP - STRIP / 2, y2 + GAP + STRIP / 2
    for y in (y1 - outer, y2 + GAP):
        strip(x1 - outer, y, x2 + outer, y + STRIP)
    legs = []
    for x in (x1 - outer, x2 + GAP):
        strip(x, y1, x + STRIP, y2)
        x_leg = x + STRIP / 2
        for layer in ("TopMetal2", "Metal4"):
            rect(layer, x, y1 - outer, x + STRIP, y2 + outer)
        for y in rows:
            tv2_pair(x_leg, y)
            v4_quad(x_leg, y)
        for y in (y_low, y_high):
            square("TopVia2", x_leg, y, 0.9)
            v4_quad(x_leg, y)
        legs.append(x_leg)
    return legs, y_low, y_high


# switches
def draw_switch(kind, width, fingers, trans):
    # local frame: Activ from the origin up, gate strap and tap stubs below, drain and source bars above
    place(pcell("nmosHV" if kind == "nmos" else "pmosHV",
                {"w": "%gu" % width, "l": "%gu" % GATE_L, "ng": str(fingers)}), trans)
    finger_w = width / fingers
    length = 0.3 + fingers * FINGER_PITCH

    # gate strap
    for finger in range(fingers):
        x = 0.34 + finger * FINGER_PITCH
        rect("GatPoly", x, -0.3, x + GATE_L, -0.18, trans)
    rect("GatPoly", 0.34, -0.6, 0.34 + (fingers - 1) * FINGER_PITCH + GATE_L, -0.3, trans)
    rect("Cont", 0.485, -0.53, 0.645, -0.37, trans)
    rect("Metal1", 0.465, -1.2, 0.665, -0.32, trans)
    grow = 0.27 if kind == "nmos" else 0.62
    rect("ThickGateOx", -grow, -1.4, length + grow, 0, trans)
    gate = trans * pya.DPoint(0.565, -1.0)
    stack(gate.x, gate.y, "Metal1", "Metal3")

    # drain bar below source bar
    strips = [0.15 + k * FINGER_PITCH for k in range(fingers + 1)]
    bars = {}
    for role, height, first in (("d", finger_w + 0.8, 1), ("s", finger_w + 1.8, 0)):
        xs = strips[first::2]
        for x in xs:
            rect("Metal1", x - 0.08, finger_w, x + 0.08, height, trans)
            point = trans * pya.DPoint(x, height)
            stack(point.x, point.y, "Metal1", "Metal2")
        rect("Metal2", xs[0] - 0.2, height - 0.2, xs[-1] + 0.2, height + 0.2, trans)
        bars[role] = trans * pya.DPoint(xs[0], height)
        stack(bars[role].x, bars[role].y, "Metal2", "Metal3")

    # tap
    tap_x = length + 1.5
    tap_trans = trans * pya.DCplxTrans(1, 0, False, tap_x, 0)
    if kind == "nmos":
        place(pcell("ptap1", {"w": "1u", "l": "1u"}), tap_trans)
    else:
        place(pcell("ntap1", {"w": "1u", "l": "1u"}), tap_trans)
        # The deck grows an nBuLay inside a wide NWell and checks it together with the one that
        # ntap1 draws. The well reaches 1.5 um past the tap, so the grown layer covers the tap's.
        rect("NWell", -0.62, -1.5, tap_x + 2.5, max(finger_w + 0.62, 2.5), trans)
    tap = trans * pya.DPoint(tap_x + 0.5, 0.5)
    stack(tap.x, tap.y, "Metal1", "Metal3")
    return gate, bars["d"], bars["s"], tap


def input_jog(bar, y):
    # sw3 and sw3' drains to the op-amp inputs on TopMetal2
    side = 1 if bar.x > 0 else -1
    rect("Metal3", bar.x - 0.15, bar.y, bar.x + 0.15, y)
    stack(bar.x, y, "Metal3", "Metal4")
    rect("Metal4", side * INPUT_X, y - 0.3, bar.x, y + 0.3)
    stack(side * INPUT_X, y, "Metal4", "TopMetal2")


def draw_rows(y_amp, y_hold, amp_tracks, phase_tracks, hold_tracks, jog_y):
    for _, _, kind, width, fingers, row, slot, nets, twin_nets in SWITCHES:
        x = ROW_START[row] + slot * SLOT_PITCH
        for side, (drain, gate_net, source) in ((+1, nets), (-1, twin_nets)):
            turn = 0 if side > 0 else 180
            if row == "amp":
                trans = pya.DCplxTrans(1, turn, side < 0, side * x, y_amp)
                signal, phases = amp_tracks, phase_tracks
            else:
                trans = pya.DCplxTrans(1, turn, side > 0, side * x, y_hold)
                signal, phases = hold_tracks, phase_tracks[::-1]
            gate, drain_bar, source_bar, tap = draw_switch(kind, width, fingers, trans)
            drop(gate.x, gate.y, nearest_track(phases, gate_net, side))
            drop(tap.x, tap.y, nearest_track(phases, "vss" if kind == "nmos" else "vdd", side))
            for role, bar in ((0, drain_bar), (2, source_bar)):
                if nets[role] == "a_inn":
                    input_jog(bar, jog_y)
                else:
                    drop(bar.x, bar.y, twin_track(signal, (nets[role], twin_nets[role]), side))


# amplifier array
def unit_centre(row, col, y0):
    return (col - (N - 1) / 2) * PITCH, y0 + row * PITCH + UNIT / 2


def array_units(y0):
    units = []
    for line, letters in enumerate(ARRAY):
        row = N - 1 - line
        for col, letter in enumerate(letters):
            x, y = unit_centre(row, col, y0)
            units.append((letter, row, col, x, y))
    return units


def top_x(col, net):
    return unit_centre(0, col, 0)[0] + TM2_OFFSET[net]


def bottom_x(col, net):
    # the centre dummies share the Metal4 column of C2 or C2' on their half
    if net == "vss":
        net = "c2_bot" if col >= N // 2 else "c2d_bot"
    return unit_centre(0, col, 0)[0] + M4_OFFSET[net]


def join_columns(columns, nets, column_x, bus_ys, col_layer, bus_layer, col_half, bus_half, via, to_edge):
    # Columns of the two nets meet buses below the array. On each half the net whose columns end
    # first takes the upper bus, so the nets swap rows at the axis and cross over two bridges.
    y_far, y_near, y_bridge = bus_ys
    xs = {net: sorted(column_x(col, net) for col, n in columns if n == net) for net in nets}
    for (col, net), ys in columns.items():
        if net not in nets:
            continue
        x = column_x(col, net)
        near = (net == nets[0]) == (x < 0)
        inner = col in (N // 2 - 1, N // 2)
        y_low = 0.0 if inner and not near and to_edge else (y_near if near else y_far) - bus_half
        rect(col_layer, x - col_half, y_low, x + col_half, max(ys) + 2.5)
        via(x, y_near if near else y_far)
    for side in (-1, 1):
        for net, y in ((nets[0], y_near), (nets[1], y_far)) if side < 0 else ((nets[1], y_near), (nets[0], y_far)):
            mine = [x for x in xs[net] if x * side > 0]
            rect(bus_layer, min(mine) - bus_half, y - bus_half, max(mine) + bus_half, y + bus_half)
    first_left, first_right = [x for x in xs[nets[0]] if abs(x) < PITCH]
    second_left, second_right = [x for x in xs[nets[1]] if abs(x) < PITCH]
    rect(bus_layer, first_left, y_near - bus_half, first_right + bus_half, y_near + bus_half)
    via(first_right, y_near)
    rect(bus_layer, second_left - bus_half, y_bridge - bus_half, second_right + bus_half, y_bridge + bus_half)
    via(second_left, y_bridge)
    via(second_right, y_bridge)


def draw_array(y0, top_buses, bottom_buses, y_switch_top, y_ring_join):
    unit = pcell("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT})
    units = array_units(y0)
    half = (N - 1) / 2 * PITCH + UNIT / 2
    y_mid = y0 + half
    check_matching("gain_core array", [(u[0], u[3], u[4]) for u in units], ARRAY_COUNT,
                   {"A": (0, y_mid, 0), "B": (0, y_mid, 0), "C": (0, y_mid, PITCH / 2), "D": (0, y_mid, PITCH / 2)}, [])

    tops, bottoms = {}, {}
    for letter, row, col, x, y in units:
        place(unit, pya.DCplxTrans(1, 0, False, x - UNIT / 2, y - UNIT / 2))
        top_net, bottom_net = ARRAY_UNITS[letter]
        tops.setdefault((col, top_net), []).append(y)
        bottoms.setdefault((col, bottom_net), []).append(y)

    # plate vias
    for (col, net), ys in tops.items():
        for y in ys:
            tv2_pair(top_x(col, net), y)
    for (col, net), ys in bottoms.items():
        for y in ys:
            v4_quad(bottom_x(col, net), y)

    # top plates on TopMetal2 and TopMetal1, bottom plates on Metal4 and Metal3
    join_columns(tops, ("a_inn", "a_inp"), top_x, top_buses, "TopMetal2", "TopMetal1",
                 1.0, 1.25, lambda x, y: square("TopVia2", x, y, 0.9), True)
    join_columns(bottoms, ("c1_bot", "c1d_bot"), bottom_x, bottom_buses, "Metal4", "Metal3",
                 0.5, 0.5, v3_pair, False)
    label("TopMetal2", INPUT_X, 0.5, "a_inn")
    label("TopMetal2", -INPUT_X, 0.5, "a_inp")

    # C2 and C2' down to the switch rows
    links = {}
    for net, col in LINKS.items():
        x = bottom_x(col, net)
        y_unit = max(y for (_, other), ys in bottoms.items() if other == net for y in ys)
        rect("Metal4", x - 0.5, y_switch_top - 0.5, x + 0.5, y_unit + 1)
        v3_pair(x, y_switch_top)
        links[net] = x

    # centre dummies up to the ring
    y_top = y0 + (N - 1) * PITCH + UNIT
    for (col, net), ys in bottoms.items():
        if net == "vss":
            x = bottom_x(col, net)
            rect("Metal4", x - 0.5, min(ys) - 1, x + 0.5, y_top + GAP + STRIP / 2)
    for (col, net), ys in tops.items():
        if net == "vss":
            x = top_x(col, net)
            rect("TopMetal2", x - 1, min(ys) - 2, x + 1, y_top + GAP + STRIP / 2)

    # dummy ring, its top strip tied along its length
    legs, y_low, y_high = dummy_ring(-half, y0, half, y_top, sorted({u[4] for u in units}))
    for layer in ("TopMetal2", "Metal4"):
        rect(layer, legs[0], y_high - STRIP / 2, legs[1], y_high + STRIP / 2)
    for col in range(N):
        x = unit_centre(0, col, y0)[0]
        square("TopVia2", x, y_high, 0.9)
        v4_quad(x, y_high)

    # legs down to the vss tracks
    for x_leg in legs:
        stack(x_leg, y_ring_join, "Metal4", "TopMetal2")
        rect("TopMetal2", x_leg - STRIP / 2, y_ring_join - 1, x_leg + STRIP / 2, y_low)
        rect("Metal4", x_leg - 0.5, y_switch_top - 0.5, x_leg + 0.5, y_low)
        v3_pair(x_leg, y_switch_top)
        rect("Metal3", x_leg - 0.5, 0, x_leg + 0.5, y_switch_top + 0.3)
    label("Metal3", legs[0], 0.5, "vss")
    return links, legs[1]


# sample-and-hold array
def hold_units():
    units = []
    for line, letters in enumerate(HOLD):
        row = len(HOLD) - 1 - line
        left, right = letters.split("|")
        for side, part in ((-1, left[::-1]), (+1, right)):
            for col, letter in enumerate(part):
                x = side * (HOLD_X + UNIT / 2 + col * PITCH)
                units.append((letter, side, col, x, HOLD_Y + UNIT / 2 + row * PITCH))
    return units


def draw_hold(tracks):
    unit = pcell("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT})
    units = hold_units()
    check_matching("gain_core hold array", [(u[0], u[3], u[4]) for u in units], HOLD_COUNT, {},
                   [("S", "F"), ("s", "f")])

    columns = len(HOLD[0].split("|")[1])
    y_top = HOLD_Y + len(HOLD) * PITCH - GAP
    rows = sorted({u[4] for u in units})
    for side in (-1, 1):
        tops, bottoms = {}, {}
        for letter, unit_side, col, x, y in units:
            if unit_side != side:
                continue
            place(unit, pya.DCplxTrans(1, 0, False, x - UNIT / 2, y - UNIT / 2))
            top_net, bottom_net = HOLD_UNITS[letter]
            tops.setdefault((x, top_net), []).append(y)
            bottoms.setdefault((x + side * HOLD_M4_OFFSET[bottom_net], bottom_net), []).append(y)
            tv2_pair(x, y)
            v4_quad(x + side * HOLD_M4_OFFSET[bottom_net], y)

        # top plates joined below the array, the inner column up to the switch row's track
        xs = sorted(x for x, _ in tops)
        net = HOLD_UNITS["S" if side > 0 else "s"][0]
        inner = min(xs, key=abs)
        for x, _ in tops:
            y_end = nearest_track(tracks, net, side).y + 1 if x == inner else y_top - UNIT / 2 + 2.5
            rect("TopMetal2", x - 1, HOLD_BUS_Y - 1, x + 1, y_end)
        stack(inner, nearest_track(tracks, net, side).y, "Metal2", "TopMetal2")
        nearest_track(tracks, net, side).xs.append(inner)
        rect("TopMetal2", xs[0] - 1, HOLD_BUS_Y - 1, xs[-1] + 1, HOLD_BUS_Y + 1)
        port_x = sorted(xs, key=abs)[columns // 2]
        rect("TopMetal2", port_x - 1, 0, port_x + 1, HOLD_BUS_Y)
        label("TopMetal2", port_x, 0.5, net)

        # bottom plates up to their tracks
        for (x, net), ys in bottoms.items():
            track = nearest_track(tracks, net, side)
            rect("Metal4", x - 0.5, min(ys) - 2.5, x + 0.5, track.y + 0.35)
            stack(x, track.y, "Metal2", "Metal4")
            track.xs.append(x)

        # dummy ring, legs up to the vss track
        inner_edge = side * HOLD_X
        outer_edge = side * (HOLD_X + columns * PITCH - GAP)
        legs, y_low, y_high = dummy_ring(min(inner_edge, outer_edge), HOLD_Y, max(inner_edge, outer_edge), y_top, rows)
        # On a 2.4 um strip the PCell's top plate overhangs the MIM by 0.06 um, so the join sits
        # 2.8 um above the strip to keep TM1.b
        y_join = y_top + GAP + STRIP + 2.8
        vss = nearest_track(tracks, "vss", side)
        for x_leg in legs:
            rect("TopMetal2", x_leg - STRIP / 2, y_high, x_leg + STRIP / 2, y_join + 1)
            stack(x_leg, y_join, "Metal4", "TopMetal2")
            rect("Metal4", x_leg - 0.5, y_high, x_leg + 0.5, vss.y + 0.35)
            stack(x_leg, vss.y, "Metal2", "Metal4")
            vss.xs.append(x_leg)


def main():
    out = sys.argv[1]

    # heights, from the bottom edge up
    y_hold_top = HOLD_Y + len(HOLD) * PITCH - GAP
    y_hold_tracks = y_hold_top + GAP + STRIP + 4.3
    y_hold = y_hold_tracks + len(HOLD_TRACKS) * TRACK_PITCH + 7.0
    y_phase = y_hold + 3.0
    y_amp = y_phase + len(PHASE_TRACKS) * TRACK_PITCH + 1.5
    finger_max = max(s[3] / s[4] for s in SWITCHES if s[5] == "amp")
    jog_y = y_amp + finger_max + 2.6
    y_amp_tracks = y_amp + finger_max + 4.0
    y_switch_top = y_amp_tracks + len(AMP_TRACKS) * TRACK_PITCH + 2.0
    bottom_buses = (y_switch_top + 3.0, y_switch_top + 6.0, y_switch_top + 9.0)
    top_buses = (bottom_buses[2] + 6.0, bottom_buses[2] + 11.0, bottom_buses[2] + 16.0)
    y_array = top_buses[2] + 10.0
    y_ring_join = y_array - GAP - STRIP - 6.0

    hold_tracks = make_tracks(HOLD_TRACKS[::-1], y_hold_tracks, TRACK_PITCH)[::-1]
    phase_tracks = make_tracks(PHASE_TRACKS[::-1], y_phase, TRACK_PITCH)[::-1]
    amp_tracks = make_tracks(AMP_TRACKS, y_amp_tracks, TRACK_PITCH)
    tracks = amp_tracks + phase_tracks + hold_tracks

    draw_rows(y_amp, y_hold, amp_tracks, phase_tracks, hold_tracks, jog_y)

    # capacitor array and its links into the amplifier tracks
    links, x_leg = draw_array(y_array, top_buses, bottom_buses, y_switch_top, y_ring_join)
    x_link = ROW_START["amp"] + sum(1 for s in SWITCHES if s[5] == "amp") * SLOT_PITCH
    for side, net in ((+1, "c1_bot"), (-1, "c1d_bot")):
        drop(side * x_link, bottom_buses[0], nearest_track(amp_tracks, net, side))
    for side, net in ((+1, "c2_bot"), (-1, "c2d_bot")):
        drop(links[net], y_switch_top, nearest_track(amp_tracks, net, side))
    vss_tracks = [t for t in tracks if t.net == "vss"]
    for track in vss_tracks:
        stack(-x_leg, track.y, "Metal2", "Metal3")
        stack(x_leg, track.y, "Metal2", "Metal3")
        track.xs += [-x_leg, x_leg]

    draw_hold(hold_tracks)

    # vss under the input wires across the switch rows
    for side in (-1, 1):
        x = side * INPUT_X
        rect("Metal5", x - 2.5, y_hold_tracks + len(HOLD_TRACKS) * TRACK_PITCH, x + 2.5, y_amp - 2.0)
        for track in phase_tracks:
            if track.net == "vss":
                stack(x, track.y, "Metal2", "Metal5")
                track.xs.append(x)

    # ports
    for side, nets in PORT_LANES.items():
        for number, net in enumerate(nets):
            x = side * (LANE_X + number * LANE_PITCH)
            mine = [t for t in tracks if t.net == net and t.side in (0, side)]
            rect("Metal3", x - 0.25, 0, x + 0.25, max([t.y for t in mine], default=3.0))
            for track in mine:
                stack(x, track.y, "Metal2", "Metal3")
                track.xs.append(x)
            label("Metal3", x, 0.5, net)

    probed = ("c1_bot", "c1d_bot", "c2_bot", "c2d_bot", "csh_bot", "cshd_bot", "cf_bot", "cfd_bot")
    for track in tracks:
        track.draw()
        if track.net in probed:
            label("Metal2", (min(track.xs) + max(track.xs)) / 2, track.y, track.net)

    area = mim_area()
    box = top.dbbox()
    print("gain_core: %.1f x %.1f um, MIM %.0f um2 (stops above %.0f)" % (box.width(), box.height(), area, MIM_LIMIT))
    if area > MIM_LIMIT:
        raise SystemExit("gain_core: MIM area %.0f um2 is over %.0f um2" % (area, MIM_LIMIT))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    with open(os.path.splitext(out)[0] + ".mim.txt", "w") as figure:
        figure.write("# MIM drawn by layout/gain_core.py\nmim_um2 = %.1f\n" % area)


if __name__ == "__main__":
    main()
