import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402
from drawing import rect, um, via  # noqa: E402
from mirrors import STRIP, stack  # noqa: E402

# output unit widths in um, one pmos finger each
UNIT = 2.0
MIX_UNIT = 2.0

# rows
PTAP_TOP = 0.83
N_Y = 4.7
P_Y = 18.6
RES_Y = 2.0
NTAP_Y = 23.6
TOP = 25.0
GAP = 0.5

# Metal2 tracks, each net's y in its channel
# The pmos strips come down into the shared channel and the nmos strips come
# up into it, so nets of the pmos alone lie on top, nets of the nmos alone at
# the bottom and nets of both between; then no two strips meet whatever their
# x. Two nets on one track keep to the left and the right of the block.
SHARED = ["vdd_bias", "iref_lna disable", "iref_mix ib1_bar", "iref_if ib0_bar", "lna_gate1", "lna_gate0",
          "kick", "cascode", "mirror", "reference", "shield", "degeneration", "vss"]
LOWER = ["en", "ib1", "ib0", "reference", "disable kick"]
UPPER = ["mirror", "lna_gate0", "lna_gate1"]
PITCH = 0.7
TRACK = 0.3

# resistor row
RES_X = 43.5
RES_PITCH = 2.9

# big pmos row, units in pairs that share a drain
BIG_X = 35.3
OUTPUTS = [("xmirror_diode", 2, "mirror", "mirror"), ("xmirror_feed", 2, "mirror", "reference"),
           ("xcascode_feed", 1, "mirror", "cascode"), ("xout_mix", 23, "mirror", "iref_mix"),
           ("xout_if", 4, "mirror", "iref_if"), ("xout_lna", 16, "mirror", "iref_lna"),
           ("xout_lna0", 8, "lna_gate0", "iref_lna"), ("xout_lna1", 16, "lna_gate1", "iref_lna")]

# small devices, left to right, with width, length where it varies, gate and strips
SMALL_PMOS = [
    ("xhold_mirror", 1, "en", ("vdd_bias", "mirror")),
    ("xenable_pmos", 1, "en", ("disable", "vdd_bias")),
    ("xpark1", 0.5, "ib1", ("lna_gate1", "vdd_bias")),
    ("xib1_pmos", 1, "ib1", ("vdd_bias", "ib1_bar")),
    ("xpass1_pmos", 0.5, "ib1_bar", ("mirror", "lna_gate1")),
    ("xib0_pmos", 1, "ib0", ("ib0_bar", "vdd_bias")),
    ("xpark0", 0.5, "ib0", ("vdd_bias", "lna_gate0")),
    ("xpass0_pmos", 0.5, "ib0_bar", ("lna_gate0", "mirror")),
]
SMALL_NMOS = [
    ("xenable_nmos", 0.5, 0.13, "en", ("disable", "vss")),
    ("xib1_nmos", 0.5, 0.13, "ib1", ("ib1_bar", "vss")),
    ("xpass1_nmos", 0.5, 0.13, "ib1", ("mirror", "lna_gate1")),
    ("xib0_nmos", 0.5, 0.13, "ib0", ("ib0_bar", "vss")),
    ("xpass0_nmos", 0.5, 0.13, "ib0", ("lna_gate0", "mirror")),
    ("xhold_cascode", 0.5, 0.13, "disable", ("cascode", "vss")),
    ("xkick_clear", 0.5, 0.13, "disable", ("kick", "vss")),
    ("xhold_reference", 1, 0.13, "disable", ("reference", "vss")),
    ("xkick_sense", 0.5, 2, "reference", ("kick", "vss")),
    ("xkick", 2, 0.5, "kick", ("mirror", "reference")),
]


def channel(names, bottom, descending=False):
    ys = {}
    for index, names_here in enumerate(names):
        y = bottom + (len(names) - 1 - index if descending else index) * PITCH
        for net in names_here.split():
            ys[net] = y
    return ys


SHARED_Y = channel(SHARED, P_Y - 0.6 - (len(SHARED) - 1) * PITCH, descending=True)
LOWER_Y = channel(LOWER, 1.3)
UPPER_Y = channel(UPPER, 21.7)


class Device:
    """A kit PCell with its strips and gates read from the drawn master, so
    that narrow fingers, whose pitch differs, are placed right too."""

    def __init__(self, cell, name, kind, w, l, ng, x, y):
        instance = drawing.device(cell, name, kind, {"w": um(w), "l": f"{l:g}u", "ng": ng}, x, y)
        layout = cell.layout()
        master = layout.cell(instance.cell_index)
        metal = sorted({round(s.dbbox().center().x, 3) for s in master.shapes(drawing.layer(layout, "Metal1")).each()})
        poly = [s.dbbox() for s in master.shapes(drawing.layer(layout, "GatPoly")).each()]
        active = master.dbbox_per_layer(drawing.layer(layout, "Activ"))
        self.strips = [x + s for s in metal]
        self.gates = sorted({round(x + box.center().x, 3) for box in poly})
        self.poly_top = y + max(box.top for box in poly)
        self.poly_bottom = y + min(box.bottom for box in poly)
        self.l = l
        self.right = x + active.right
        self.bottom = y
        self.top = y + active.top

    def strip(self, cell, net, k, y):
        """Extends strip k from the active to a track at y."""
        x = self.strips[k]
        edge = self.bottom + 0.1 if y < self.bottom else self.top - 0.1
        rect(cell, net, "Metal1", x - STRIP / 2, min(edge, y - 0.105), x + STRIP / 2, max(edge, y + 0.105))

    def gate(self, cell, net, side, level=None, x1=None, x2=None, contacts=None):
        """Poly strap and Metal1 bar beyond the active; returns the bar's centre y."""
        half = max(0.25, self.l / 2)
        left, right = self.gates[0] - half, self.gates[-1] + half
        sign = 1 if side == "top" else -1
        edge = level if level is not None else (self.top if side == "top" else self.bottom)
        for x in self.gates:
            if side == "top" and self.poly_top < edge + 0.1:
                rect(cell, net, "GatPoly", x - self.l / 2, self.poly_top - 0.01, x + self.l / 2, edge + 0.1)
            if side == "bottom" and self.poly_bottom > edge - 0.1:
                rect(cell, net, "GatPoly", x - self.l / 2, edge - 0.1, x + self.l / 2, self.poly_bottom + 0.01)
        rect(cell, net, "GatPoly", left, edge + sign * 0.1, right, edge + sign * 0.6)
        bar_left = left if contacts is None else min(contacts) - 0.3
        bar_right = right if contacts is None else max(contacts) + 0.3
        rect(cell, net, "Metal1", min(bar_left, x1 or bar_left), edge + sign * 0.2,
             max(bar_right, x2 or bar_right), edge + sign * 0.5)
        for x in contacts or self.gates:
            via(cell, x, edge + sign * 0.35, "GatPoly", "Metal1")
        return edge + sign * 0.35


class Tracks:
    """Metal2 tracks of one channel, each drawn between the outermost points
    that reach it."""

    def __init__(self, ys):
        self.ys = ys
        self.points = {}

    def reach(self, net, x):
        self.points.setdefault(net, []).append(x)
        return self.ys[net]

    def draw(self, cell):
        spans = []
        for net, xs in self.points.items():
            y, x1, x2 = self.ys[net], min(xs) - 0.3, max(xs) + 0.3
            for other, y_other, o1, o2 in spans:
                if y == y_other and x1 < o2 + 0.3 and o1 < x2 + 0.3:
                    raise ValueError(f"tracks {net} and {other} overlap at y {y}")
            spans.append((net, y, x1, x2))
            rect(cell, net, "Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def wire_strip(cell, device, tracks, net, k):
    y = tracks.reach(net, device.strips[k])
    device.strip(cell, net, k, y)
    via(cell, device.strips[k], y, "Metal1", "Metal2")


def riser(cell, tracks, net, x, y1):
    """Metal1 from a gate bar at y1 to the net's track."""
    y2 = tracks.reach(net, x)
    rect(cell, net, "Metal1", x - 0.1, min(y1, y2) - 0.105, x + 0.1, max(y1, y2) + 0.105)
    via(cell, x, y2, "Metal1", "Metal2")


def column(cell, net, x, y1, y2, drops=()):
    """A Metal3 column from y1 to y2, with a via onto each (tracks) given."""
    rect(cell, net, "Metal3", x - 0.2, min(y1, y2), x + 0.2, max(y1, y2))
    for tracks in drops:
        via(cell, x, tracks.reach(net, x), "Metal2", "Metal3")


def spread(groups):
    """Pair order in which each group's pairs sit evenly along the row."""
    total = sum(count for _, count, *_ in groups)
    places = []
    for order, (name, count, *_) in enumerate(groups):
        places += [((k + 0.5) * total / count, order, name) for k in range(count)]
    return [name for _, _, name in sorted(places)]


def output_row(cell, shared, upper):
    """The mirror's pmos outputs, dummy, 72 pairs, dummy, in one active row."""
    nets = {name: (gate, drain) for name, _, gate, drain in OUTPUTS}
    x = BIG_X
    left = Device(cell, "dummy", "pmos", UNIT, 1, 1, x, P_Y)
    pairs, sources = [], [(left, 0), (left, 1)]
    x = left.right - 0.3
    for index, name in enumerate(spread(OUTPUTS)):
        unit = MIX_UNIT if name == "xout_mix" else UNIT
        pair = Device(cell, f"{name}.{index}", "pmos", 2 * unit, 1, 2, x, P_Y)
        pairs.append((name, pair))
        sources.append((pair, 2))
        x = pair.right - 0.3
    right = Device(cell, "dummy", "pmos", UNIT, 1, 1, x, P_Y)
    sources.append((right, 1))

    # sources, drains and gates
    for device, k in sources:
        wire_strip(cell, device, shared, "vdd_bias", k)
    bar = P_Y + UNIT
    for name, pair in pairs:
        gate, drain = nets[name]
        wire_strip(cell, pair, shared, drain, 1)
        y = pair.gate(cell, gate, "top", level=bar)
        riser(cell, upper, gate, (pair.gates[0] + pair.gates[1]) / 2, y)
    for dummy in (left, right):
        y = dummy.gate(cell, "vdd_bias", "top", level=bar)
        rect(cell, "vdd_bias", "Metal1", dummy.gates[0] - 0.1, y, dummy.gates[0] + 0.1, NTAP_Y + 0.5)
    return right.right, pairs


def draw(layout):
    cell = layout.create_cell("bias")
    shared, lower, upper = Tracks(SHARED_Y), Tracks(LOWER_Y), Tracks(UPPER_Y)
    last, pairs = output_row(cell, shared, upper)
    width = last + 0.6

    # well, well tie and supply
    rect(cell, "vdd_bias", "NWell", 0, P_Y - 0.4, width, NTAP_Y + 1.24)
    rect(cell, "vdd_bias", "pSD", 0.3, P_Y - 0.3, last + 0.18, P_Y + UNIT + 0.3)
    drawing.device(cell, "xtie_well", "ntap1", {"w": f"{width - 0.6:.2f}u", "l": "1u"}, 0.3, NTAP_Y)
    for index in (4, 21, 38, 55):
        x = pairs[index][1].strips[1]
        stack(cell, "vdd_bias", x, NTAP_Y + 0.5)
        column(cell, "vdd_bias", x, shared.ys["vdd_bias"], TOP, [shared])
        if index == 38:
            drawing.pin(cell, "vdd_bias", "Metal3", x - 0.5, TOP - 0.8, x + 0.5, TOP)

    # outputs to the top edge
    for net, index in (("iref_mix", 10), ("iref_if", 30), ("iref_lna", 50)):
        x = pairs[index][1].strips[0]
        column(cell, net, x, shared.ys[net], TOP, [shared])
        drawing.pin(cell, net, "Metal3", x - 0.5, TOP - 0.8, x + 0.5, TOP)

    # mirror gate line and the switched legs
    for net, x in (("mirror", BIG_X - 2.1), ("lna_gate1", BIG_X - 1.4), ("lna_gate0", BIG_X - 0.7)):
        column(cell, net, x, shared.ys[net], upper.ys[net], [shared, upper])

    # start-up pullup, one 20 um gate across the left end
    pullup = Device(cell, "xkick_pullup", "pmos", 0.15, 20, 1, 0.5, P_Y)
    wire_strip(cell, pullup, shared, "kick", 0)
    wire_strip(cell, pullup, shared, "vdd_bias", 1)
    disable_x = 9.0
    y = pullup.gate(cell, "disable", "top", contacts=[disable_x])
    stack(cell, "disable", disable_x, y)
    column(cell, "disable", disable_x, lower.ys["disable"], y, [shared, lower])

    # logic, hold and leg switches in the well
    # Devices side by side with one gate net share one bar; the first of them
    # takes the column of that net.
    x = 22.0
    bars = {}
    for name, w, gate, strips in SMALL_PMOS:
        device = Device(cell, name, "pmos", w, 0.13, 1, x, P_Y)
        for k, net in enumerate(strips):
            wire_strip(cell, device, shared, net, k)
        y = device.gate(cell, gate, "top", level=P_Y + 1.0)
        bars.setdefault(gate, []).append((device.gates[0], y))
        x = device.right + GAP
    logic_end = x
    for net, places in bars.items():
        (x, y), (x_last, _) = places[0], places[-1]
        rect(cell, net, "Metal1", x - 0.25, y - 0.15, x_last + 0.25, y + 0.15)
        stack(cell, net, x, y)
        if net in ("en", "ib1", "ib0"):
            column(cell, net, x, 0, y, [lower])
            drawing.pin(cell, net, "Metal3", x - 0.5, 0, x + 0.5, 0.8)
        else:
            column(cell, net, x, shared.ys[net], y, [shared])
    assert logic_end < BIG_X - 2.5

    # nmos row, gates below
    x = 1.5
    for name, w, l, gate, strips in SMALL_NMOS:
        device = Device(cell, name, "nmos", w, l, 1, x, N_Y)
        for k, net in enumerate(strips):
            wire_strip(cell, device, shared, net, k)
        riser(cell, lower, gate, device.gates[0], device.gate(cell, gate, "bottom"))
        x = device.right + GAP
    if "kick" in lower.points:
        column(cell, "kick", lower.points["kick"][0], lower.ys["kick"], shared.ys["kick"], [lower, shared])

    # cascode and its diode on one gate bar
    diode = Device(cell, "xcascode_diode", "nmos", 0.5, 2, 1, x, N_Y)
    cascode = Device(cell, "xcascode", "nmos", 8, 0.5, 2, diode.right + GAP, N_Y)
    wire_strip(cell, diode, shared, "vss", 0)
    wire_strip(cell, diode, shared, "cascode", 1)
    for k, net in enumerate(("shield", "mirror", "shield")):
        wire_strip(cell, cascode, shared, net, k)
    y = diode.gate(cell, "cascode", "bottom", x2=cascode.gates[0])
    cascode.gate(cell, "cascode", "bottom")
    rect(cell, "cascode", "Metal1", diode.strips[1] - STRIP / 2, y, diode.strips[1] + STRIP / 2, N_Y + 0.1)

    # beta multiplier core, dummy W W D W W dummy
    x = cascode.right + GAP
    core = []
    for name, ng in (("dummy", 1), ("xreference_wide.left", 2), ("xreference_diode", 1),
                     ("xreference_wide.right", 2), ("dummy", 1)):
        device = Device(cell, name, "nmos", 4.2 * ng, 2, ng, x, N_Y)
        core.append(device)
        x = device.right + GAP
    for dummy in (core[0], core[-1]):
        for k in (0, 1):
            wire_strip(cell, dummy, shared, "vss", k)
        y = dummy.gate(cell, "vss", "bottom", x1=dummy.strips[0] - STRIP / 2)
        rect(cell, "vss", "Metal1", dummy.strips[0] - STRIP / 2, y, dummy.strips[0] + STRIP / 2, N_Y + 0.1)
    for wide in (core[1], core[3]):
        for k, net in enumerate(("degeneration", "shield", "degeneration")):
            wire_strip(cell, wide, shared, net, k)
    reference = core[2]
    wire_strip(cell, reference, shared, "reference", 0)
    wire_strip(cell, reference, shared, "vss", 1)
    y = core[1].gate(cell, "reference", "bottom", x2=core[3].gates[-1])
    reference.gate(cell, "reference", "bottom")
    core[3].gate(cell, "reference", "bottom")
    rect(cell, "reference", "Metal1", reference.strips[0] - STRIP / 2, y, reference.strips[0] + STRIP / 2, N_Y + 0.1)
    riser(cell, lower, "reference", reference.gates[0], y)
    assert x < RES_X

    # reference resistor, 34 units in series, dummies at the ends
    units = [RES_X + RES_PITCH * k for k in range(36)]
    low, high = RES_Y - 0.28, RES_Y + 1.98
    for k, x in enumerate(units):
        name = "dummy" if k in (0, 35) else f"xres{k}"
        drawing.device(cell, name, "rppd", {"w": "2u", "l": "1.7u"}, x, RES_Y)
    for k in range(1, 34):
        y = low if k % 2 else high
        rect(cell, f"tap{k}", "Metal1", units[k] + 0.02, y - 0.15, units[k + 1] + 1.98, y + 0.15)
    for k, net in ((1, "degeneration"), (34, "vss"), (0, "vss"), (35, "vss")):
        x = units[k] + 1.0
        y = shared.reach(net, x)
        rect(cell, net, "Metal1", x - 0.2, high - 0.15, x + 0.2, y + 0.105)
        via(cell, x, y, "Metal1", "Metal2")
    for k in (0, 35):
        x = units[k] + 1.0
        rect(cell, "vss", "Metal1", x - 0.2, 0.1, x + 0.2, low + 0.15)

    # substrate tie and ground
    drawing.device(cell, "xtie", "ptap1", {"w": f"{width - 0.06:.2f}u", "l": f"{PTAP_TOP - 0.03:.2f}u"}, 0.03, 0.03)
    for x in (units[-1] + 6.0, (units[-1] + width) / 2, width - 3.0):
        stack(cell, "vss", x, PTAP_TOP / 2)
        column(cell, "vss", x, 0, shared.ys["vss"], [shared])
    x = units[-1] + 6.0
    drawing.pin(cell, "vss", "Metal3", x - 0.5, 0, x + 0.5, 0.8)

    for tracks in (shared, lower, upper):
        tracks.draw(cell)
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    print(drawing.write(draw(layout)))
