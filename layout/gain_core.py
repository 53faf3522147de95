# gain_core drawn from the IHP SG13G2 PCells: $PYTHON_EXE layout/gain_core.py OUT.gds
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

MIM_LIMIT = 170000.0

# switches: inverting-side device, twin, type, w in um over all fingers, fingers, row, slot,
# (drain, gate, source) of the device and of its twin
SWITCHES = [
    ("sw3", "sw3d", "nmos", 12, 2, "amp", 0, ("a_inn", "p2a", "a_out"), ("a_inp", "p2a", "vmm")),
    ("sw1", "sw1d", "nmos", 4, 1, "amp", 1, ("c1_bot", "p1d", "bn"), ("c1d_bot", "p1d", "bp")),
    ("sw2", "sw2d", "nmos", 4, 1, "amp", 2, ("c1_bot", "p2d", "vbr"), ("c1d_bot", "p2d", "vbr")),
    ("sw4", "sw4d", "nmos", 2, 1, "amp", 3, ("c2_bot", "p1d", "a_out"), ("c2d_bot", "p1d", "vmm")),
    ("sw5", "sw5d", "nmos", 2, 1, "amp", 4, ("c2_bot", "p2d", "vmm"), ("c2d_bot", "p2d", "vmm")),
    ("sw4_p", "sw4d_p", "pmos", 4, 1, "amp", 5, ("a_out", "p1d_b", "c2_bot"), ("vmm", "p1d_b", "c2d_bot")),
    ("sw5_p", "sw5d_p", "pmos", 4, 1, "amp", 6, ("vmm", "p2d_b", "c2_bot"), ("vmm", "p2d_b", "c2d_bot")),
    ("sw7", "sw7d", "nmos", 4, 1, "hold", 0, ("s_inn", "p1a", "s_out"), ("s_inp", "p1a", "vmm")),
    ("sw8", "sw8d", "nmos", 2, 1, "hold", 1, ("csh_bot", "p2d", "s_out"), ("cshd_bot", "p2d", "vmm")),
    ("sw6", "sw6d", "nmos", 2, 1, "hold", 2, ("csh_bot", "p1d", "a_out"), ("cshd_bot", "p1d", "vmm")),
    ("sw6_p", "sw6d_p", "pmos", 4, 1, "hold", 3, ("a_out", "p1d_b", "csh_bot"), ("vmm", "p1d_b", "cshd_bot")),
    ("sw8_p", "sw8d_p", "pmos", 4, 1, "hold", 4, ("s_out", "p2d_b", "csh_bot"), ("vmm", "p2d_b", "cshd_bot")),
]
SLOT_PITCH = 8.0
ROW_START = {"amp": 16.0, "hold": 20.5}
GATE_L = 0.45
FINGER_PITCH = 0.38 + GATE_L

# Metal2 tracks beside each row, nearest first, as (inverting side, twin side)
AMP_TRACKS = [("a_out", None), ("vmm", "vmm"), ("vbr", "vbr"), ("bn", "bp"),
              ("c2_bot", "c2d_bot"), ("c1_bot", "c1d_bot")]
PHASE_TRACKS = [("vss", "vss"), ("vdd", "vdd"), ("p2a", "p2a"), ("p1d", "p1d"), ("p2d", "p2d"),
                ("p1d_b", "p1d_b"), ("p2d_b", "p2d_b"), ("p1a", "p1a"), ("vdd", "vdd"), ("vss", "vss")]
HOLD_TRACKS = [("a_out", "vmm"), ("s_out", None), ("csh_bot", "cshd_bot"), ("s_inn", "s_inp"),
               ("vss", "vss")]
TRACK_PITCH = 1.5
TRACK_W = 0.5

# port wires down to the bottom edge, inverting side at +x; vss comes down the ring's legs
PORT_LANES = {+1: ["bn", "a_out", "s_out", "vbr", "p2a", "p1d", "p2d", "p1a_b"],
              -1: ["bp", "vmm", "vdd", "p1a", "p1d_b", "p2d_b", "p2a_b"]}
LANE_X = 82.0
LANE_PITCH = 3.0

# capacitor array: C1 where row + column is even, C1' where it is odd
UNIT = 31.5
PITCH = 34.0
N = 12
CENTRE = {(5, 6): "c2", (5, 5): "c2d", (6, 5): "dummy", (6, 6): "dummy"}
TOP_NET = {"c1": "a_inn", "c2": "a_inn", "c1d": "a_inp", "c2d": "a_inp", "dummy": "vss"}
BOTTOM_NET = {"c1": "c1_bot", "c2": "c2_bot", "c1d": "c1d_bot", "c2d": "c2d_bot", "dummy": "vss"}
TM2_OFFSET = {"a_inn": -8.0, "a_inp": 8.0, "vss": 0.0}
M4_OFFSET = {"c1_bot": -10.0, "c1d_bot": 10.0, "c2_bot": -4.0, "c2d_bot": 4.0}
STRIP = 4.0

# Ca on a_out: seven array units in the free corner beside the port lanes, on the inverting side
CA_X = (126.25, 160.25, 194.25)
CA_Y = (19.75, 53.75, 87.75)
CA_UNITS = [(0, 0), (1, 0), (2, 0), (0, 1), (1, 1), (2, 1), (0, 2)]
CA_DROP_X = 107.5

# sample-and-hold pair, Csh at +x
CSH = 51.5
CSH_GAP = 14.0
CSH_Y = 6.0
INPUT_X = 9.0
SHIELD_HALF = 2.5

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
    def __init__(self, net, side, y):
        self.net, self.side, self.y = net, side, y
        self.xs = []

    def draw(self):
        if self.xs:
            rect("Metal2", min(self.xs) - 0.3, self.y - TRACK_W / 2, max(self.xs) + 0.3, self.y + TRACK_W / 2)


def make_tracks(pairs, y_first, step):
    tracks = []
    for number, (inverting, twin) in enumerate(pairs):
        y = y_first + number * step
        if inverting == twin:
            tracks.append(Track(inverting, 0, y))
            continue
        if inverting:
            tracks.append(Track(inverting, +1, y))
        if twin:
            tracks.append(Track(twin, -1, y))
    return tracks


def nearest_track(tracks, net, side):
    for track in tracks:
        if track.net == net and track.side in (0, side):
            return track
    raise SystemExit("gain_core: no track for %s on side %+d" % (net, side))


def drop(x, y_from, track):
    rect("Metal3", x - 0.15, y_from, x + 0.15, track.y)
    stack(x, track.y, "Metal2", "Metal3")
    track.xs.append(x)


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
            for net, bar in ((drain, drain_bar), (source, source_bar)):
                if net in ("a_inn", "a_inp"):
                    input_jog(bar, jog_y)
                else:
                    drop(bar.x, bar.y, nearest_track(signal, net, side))


# amplifier array
def unit_centre(row, col, y0):
    return (col - (N - 1) / 2) * PITCH, y0 + row * PITCH + UNIT / 2


def unit_kind(row, col):
    if (row, col) in CENTRE:
        return CENTRE[(row, col)]
    return "c1" if (row + col) % 2 == 0 else "c1d"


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


def draw_array(y0, top_buses, bottom_buses, y_switch_top, vss_ys):
    unit = pcell("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT})
    y_top = y0 + (N - 1) * PITCH + UNIT
    half = (N - 1) / 2 * PITCH + UNIT / 2
    ring = half + PITCH - UNIT
    y_mid = y0 + half
    tops, bottoms = {}, {}
    for row in range(N):
        for col in range(N):
            x, y = unit_centre(row, col, y0)
            place(unit, pya.DCplxTrans(1, 0, False, x - UNIT / 2, y - UNIT / 2))
            kind = unit_kind(row, col)
            tops.setdefault((col, TOP_NET[kind]), []).append(y)
            bottoms.setdefault((col, BOTTOM_NET[kind]), []).append(y)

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

    # C2 and C2' down to the switch rows, centre dummies up to the ring
    for (col, net), ys in bottoms.items():
        x = bottom_x(col, net)
        if net in ("c2_bot", "c2d_bot"):
            rect("Metal4", x - 0.5, y_switch_top - 0.5, x + 0.5, max(ys) + 1)
            v3_pair(x, y_switch_top)
        elif net == "vss":
            rect("Metal4", x - 0.5, min(ys) - 1, x + 0.5, y_top + 4.5)
    for (col, net), ys in tops.items():
        if net == "vss":
            x = top_x(col, net)
            rect("TopMetal2", x - 1, min(ys) - 2, x + 1, y_top + 4.5)

    # dummy ring: 4 um MIM strips with both plates on vss
    side_strip = pcell("cmim", {"w": "%gu" % STRIP, "l": "%gu" % (2 * (ring + STRIP))})
    flat_strip = pcell("cmim", {"w": "%gu" % (2 * half), "l": "%gu" % STRIP})
    flat_end = half - flat_strip.dbbox_per_layer(index["TopMetal1"]).left
    place(flat_strip, pya.DCplxTrans(1, 0, False, -half, y_mid - ring - STRIP))
    place(flat_strip, pya.DCplxTrans(1, 0, False, -half, y_mid + ring))
    y_low = y_mid - ring - STRIP / 2
    y_high = y_mid + ring + STRIP / 2
    rect("TopMetal2", -ring - STRIP, y_high - 2, ring + STRIP, y_high + 2)
    rect("Metal4", -ring - STRIP, y_high - 2, ring + STRIP, y_high + 2)
    for col in range(N):
        x = unit_centre(0, col, y0)[0]
        square("TopVia2", x, y_high, 0.9)
        v4_quad(x, y_high)
    for side in (-1, 1):
        x_in, x_out = side * ring, side * (ring + STRIP)
        x_leg = (x_in + x_out) / 2
        place(side_strip, pya.DCplxTrans(1, 0, False, min(x_in, x_out), y_mid - ring - STRIP))
        rect("TopMetal2", x_in, y_mid - ring - STRIP - 1, x_out, y_mid + ring + STRIP)
        rect("Metal4", x_in, y_mid - ring - STRIP - 10, x_out, y_mid + ring + STRIP)
        for row in range(N):
            y = unit_centre(row, 0, y0)[1]
            tv2_pair(x_leg, y)
            v4_quad(x_leg, y)

        # bottom strip from the legs
        x_via = side * (flat_end - 1.05)
        rect("TopMetal2", x_out, y_low - 1, x_via - side * 0.95, y_low + 1)
        square("TopVia2", x_via, y_low, 0.9)
        rect("Metal4", x_out, y_low - 0.5, side * (half - 0.3), y_low + 0.5)
        v4_quad(side * (half + 0.25), y_low)

        # legs down to the vss tracks
        y_join = y_mid - ring - STRIP - 6
        stack(x_leg, y_join, "Metal4", "TopMetal2")
        rect("TopMetal2", x_leg - 1, y_join - 1, x_leg + 1, y_mid - ring - STRIP)
        rect("Metal4", x_leg - 0.5, y_switch_top - 0.5, x_leg + 0.5, y_join)
        v3_pair(x_leg, y_switch_top)
        rect("Metal3", x_leg - 0.5, 0, x_leg + 0.5, y_switch_top + 0.5)
        for y in vss_ys:
            stack(x_leg, y, "Metal2", "Metal3")
    label("Metal3", -(ring + STRIP / 2), 0.5, "vss")
    return ring + STRIP / 2


# sample-and-hold pair
def draw_hold_pair(y_of):
    unit = pcell("cmim", {"w": "%gu" % CSH, "l": "%gu" % CSH})
    strip = pcell("cmim", {"w": "%gu" % STRIP, "l": "%gu" % CSH})
    y_top = CSH_Y + CSH
    joins = []
    for side, top_net, bottom_net in ((+1, "s_inn", "csh_bot"), (-1, "s_inp", "cshd_bot")):
        x_in, x_out = side * CSH_GAP, side * (CSH_GAP + CSH)
        place(unit, pya.DCplxTrans(1, 0, False, min(x_in, x_out), CSH_Y))

        # top plate to the edge and to its track
        x_top = side * (CSH_GAP + CSH / 2)
        rect("TopMetal2", x_top - 1, 0, x_top + 1, y_of[top_net] + 1)
        for y in (CSH_Y + CSH / 4, CSH_Y + CSH / 2, CSH_Y + 3 * CSH / 4):
            tv2_pair(x_top, y)
        stack(x_top, y_of[top_net], "Metal2", "TopMetal2")
        label("TopMetal2", x_top, 0.5, top_net)

        # bottom plate to its track
        x_bottom = side * (CSH_GAP + CSH - 10)
        v4_quad(x_bottom, y_top - 1.5)
        rect("Metal4", x_bottom - 0.5, y_top - 2, x_bottom + 0.5, y_of[bottom_net])
        stack(x_bottom, y_of[bottom_net], "Metal2", "Metal4")

        # outer dummy, plates joined above it
        x_strip = side * (CSH_GAP + CSH + PITCH - UNIT + STRIP / 2)
        place(strip, pya.DCplxTrans(1, 0, False, x_strip - STRIP / 2, CSH_Y))
        rect("TopMetal2", x_strip - 1, y_top - 6, x_strip + 1, y_of["vss"] + 1)
        tv2_pair(x_strip, y_top - 4)
        rect("Metal5", x_strip - 0.35, y_top, x_strip + 0.35, y_of["vss"])
        stack(x_strip, y_of["vss"], "Metal2", "TopMetal2")
        joins += [(top_net, x_top), (bottom_net, x_bottom), ("vss", x_strip)]
    return joins


def draw_ca(vss_ys, a_out_track):
    unit = pcell("cmim", {"w": "%gu" % UNIT, "l": "%gu" % UNIT})
    for col, row in CA_UNITS:
        x, y = CA_X[col], CA_Y[row]
        place(unit, pya.DCplxTrans(1, 0, False, x - UNIT / 2, y - UNIT / 2))
        tv2_pair(x, y)

    # bottom plates joined on Metal5 and tied down to the vss tracks that run beneath
    edge = UNIT / 2 + 0.6
    rect("Metal5", CA_X[0] - edge, CA_Y[0] - edge, CA_X[-1] + edge, CA_Y[1] + edge)
    rect("Metal5", CA_X[0] - edge, CA_Y[1], CA_X[0] + edge, CA_Y[2] + edge)
    for col, row in CA_UNITS:
        for y in vss_ys:
            if abs(y - CA_Y[row]) < UNIT / 2 - 2:
                stack(CA_X[col], y, "Metal2", "Metal5")

    # top plates on TopMetal2, down to the a_out track beside the block
    y_bus = (CA_Y[0] + CA_Y[1]) / 2
    for col in range(len(CA_X)):
        rows = [row for c, row in CA_UNITS if c == col]
        rect("TopMetal2", CA_X[col] - 1, CA_Y[min(rows)] - 2, CA_X[col] + 1, CA_Y[max(rows)] + 2)
    rect("TopMetal2", CA_DROP_X - 1, y_bus - 1, CA_X[-1] + 1, y_bus + 1)
    stack(CA_DROP_X, y_bus, "Metal3", "TopMetal2")
    drop(CA_DROP_X, y_bus, a_out_track)


def main():
    out = sys.argv[1]

    # heights, from the bottom edge up
    y_hold_tracks = CSH_Y + CSH + 3.0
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

    hold_tracks = make_tracks(HOLD_TRACKS[::-1], y_hold_tracks, TRACK_PITCH)[::-1]
    phase_tracks = make_tracks(PHASE_TRACKS[::-1], y_phase, TRACK_PITCH)[::-1]
    amp_tracks = make_tracks(AMP_TRACKS, y_amp_tracks, TRACK_PITCH)
    tracks = amp_tracks + phase_tracks + hold_tracks

    draw_rows(y_amp, y_hold, amp_tracks, phase_tracks, hold_tracks, jog_y)

    # capacitor buses into the amplifier tracks
    x_link = ROW_START["amp"] + sum(1 for s in SWITCHES if s[5] == "amp") * SLOT_PITCH
    for side, net in ((+1, "c1_bot"), (-1, "c1d_bot")):
        drop(side * x_link, bottom_buses[0], nearest_track(amp_tracks, net, side))
    for side, net in ((+1, "c2_bot"), (-1, "c2d_bot")):
        x = bottom_x(N // 2 if side > 0 else N // 2 - 1, net)
        drop(x, y_switch_top, nearest_track(amp_tracks, net, side))

    vss_tracks = [t for t in tracks if t.net == "vss"]
    x_leg = draw_array(y_array, top_buses, bottom_buses, y_switch_top, [t.y for t in vss_tracks])
    for track in vss_tracks:
        track.xs += [-x_leg, x_leg]
    draw_ca([t.y for t in vss_tracks], nearest_track(hold_tracks, "a_out", 1))
    for net, x in draw_hold_pair({t.net: t.y for t in hold_tracks}):
        nearest_track(hold_tracks, net, 1 if x > 0 else -1).xs.append(x)

    # vss under the input wires across the phase tracks
    for side in (-1, 1):
        x = side * INPUT_X
        rect("Metal5", x - SHIELD_HALF, y_hold_tracks + len(HOLD_TRACKS) * TRACK_PITCH,
             x + SHIELD_HALF, y_amp - 2.0)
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

    for track in tracks:
        track.draw()
        if track.net in ("c1_bot", "c1d_bot", "c2_bot", "c2d_bot", "csh_bot", "cshd_bot"):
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
