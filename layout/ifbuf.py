import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402
from drawing import cuts, device, pin, rect, square, um, via  # noqa: E402

# floorplan
# Both rows and the filters lie under the two capacitors, whose Metal5 plates
# are vss. The plates meet the axis at a gap that holds the top plate tabs.
CAP_SIDE = 36.5
PLATE = 0.6
GAP = 6.2
AXIS = CAP_SIDE + 2 * PLATE + GAP / 2
WIDTH = 2 * AXIS
TOP = CAP_SIDE + 2 * PLATE

# rows
RAIL = (0.5, 1.3)
SINK_Y = 2.3
SINK_FINGER = 3.0
SINK_L = 0.5
SINK_FINGERS = 48
FOLLOWER_Y = 9.0
FOLLOWER_FINGER = 10.0
FOLLOWER_L = 0.26
FOLLOWER_FINGERS = 18

# drain order of the sinks, xmd between the halves
# The right half is the left one mirrored with p and n swapped, which puts
# both centroids on the axis.
LEFT_DRAINS = "pnnppnnppnn"
RIGHT_DRAINS = "ppnnppnnppn"

# source order of the followers, two fingers on each source strip
FOLLOWER_SOURCES = "pnnppnnp"

# horizontal Metal3 straps
SINK_STRAPS = {"if_p": (SINK_Y + 0.15, SINK_Y + 1.35), "if_n": (SINK_Y + 1.65, SINK_Y + 2.85)}
FOLLOWER_STRAPS = {"if_p": (FOLLOWER_Y + 0.3, FOLLOWER_Y + 1.8), "if_n": (FOLLOWER_Y + 2.2, FOLLOWER_Y + 3.7),
                   "vdd_if": (FOLLOWER_Y + 4.3, FOLLOWER_Y + 9.7)}

# gate lines below the followers, one Metal2 bar each
GATE_BARS = {"gate_p": (FOLLOWER_Y - 0.52, FOLLOWER_Y - 0.23), "gate_n": (FOLLOWER_Y - 1.35, FOLLOWER_Y - 1.05)}
TAB_Y = 6.6
TAB_DROP = 2.0
GATE_RISER = {"gate_p": PLATE + CAP_SIDE + TAB_DROP, "gate_n": WIDTH - PLATE - CAP_SIDE - TAB_DROP}

# Metal4 columns
IF_X = {"if_p": AXIS - 4.5, "if_n": AXIS + 4.5}
VSS_STACKS = [1.5, 4.0, 6.5]


def stack(cell, net, x, y, bottom, top):
    # The kit's stack leaves pads below the minimum metal areas, so 0.5 um pads go on them.
    via(cell, x, y, bottom, top)
    metals = drawing.METALS
    for metal in metals[metals.index(bottom) + 1:metals.index(top)]:
        square(cell, net, metal, x, y)


def strip(cell, net, x, y1, y2):
    # widened for Via1
    for metal in ("Metal1", "Metal2"):
        rect(cell, net, metal, x - 0.11, y1, x + 0.11, y2)
    cuts(cell, "Via1", x - 0.11, y1, x + 0.11, y2)


def column(cell, net, metal, x, y1, y2, width=1.0):
    rect(cell, net, metal, x - width / 2, y1, x + width / 2, y2)


class Row:
    """One PCell of many fingers, with the places of its strips and gates."""

    def __init__(self, cell, name, finger, l, fingers, y):
        pitch = l + 0.38
        self.x = AXIS - (fingers * pitch + 0.3) / 2
        device(cell, name, "nmos", {"w": um(finger * fingers), "l": um(l), "ng": fingers}, self.x, y)
        self.strips = [self.x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [self.x + 0.34 + l / 2 + k * pitch for k in range(fingers)]
        self.half = max(l / 2, 0.15)
        self.bottom, self.top = y, y + finger

    def gate(self, cell, net, first, last, side):
        """Poly strap and contacts over fingers first to last, and their Metal1 pad; returns the pad's y."""
        edge, sign = (self.top, 1) if side == "top" else (self.bottom, -1)
        left, right = self.gates[first] - self.half, self.gates[last] + self.half
        rect(cell, net, "GatPoly", left, edge + sign * 0.1, right, edge + sign * 0.6)
        for x in self.gates[first:last + 1]:
            via(cell, x, edge + sign * 0.35, "GatPoly", "Metal1")
        rect(cell, net, "Metal1", left, edge + sign * 0.2, right, edge + sign * 0.52)
        return edge + sign * 0.36


def ties(cell, sinks):
    left, right = sinks.x, sinks.strips[-1] + 0.15
    device(cell, "xtie", "ptap1", {"w": um(right - left), "l": um(RAIL[1] - RAIL[0])}, left, RAIL[0])
    middle = sum(RAIL) / 2
    for offset in VSS_STACKS:
        for x in (left + offset, right - offset):
            stack(cell, "vss", x, middle, "Metal1", "Metal5")
    pin(cell, "vss", "Metal5", 2.0, 0, 10.0, 1.0)


def sink_row(cell):
    sinks = Row(cell, "sinks", SINK_FINGER, SINK_L, SINK_FINGERS, SINK_Y)
    drains = {}
    for index, side in enumerate(LEFT_DRAINS):
        drains[2 + 2 * index] = f"if_{side}"
    for index, side in enumerate(RIGHT_DRAINS):
        drains[26 + 2 * index] = f"if_{side}"
    drains[24] = "iref_if"

    # sources to the tie rail
    for k, x in enumerate(sinks.strips):
        if k not in drains:
            rect(cell, "vss", "Metal1", x - 0.08, sum(RAIL) / 2, x + 0.08, SINK_Y)

    # drains to their straps
    for k, net in drains.items():
        x = sinks.strips[k]
        if net == "iref_if":
            rect(cell, net, "Metal1", x - 0.08, sinks.top, x + 0.08, sinks.top + 0.3)
            continue
        strip(cell, net, x, sinks.bottom, sinks.top)
        y1, y2 = SINK_STRAPS[net]
        cuts(cell, "Via2", x - 0.11, y1, x + 0.11, y2)
    for net, (y1, y2) in SINK_STRAPS.items():
        rect(cell, net, "Metal3", sinks.strips[2] - 0.3, y1, sinks.strips[-3] + 0.3, y2)

    # common gate and the dummies' gates at the rail side
    gate_y = sinks.gate(cell, "iref_if", 1, SINK_FINGERS - 2, "top")
    for first, strips in ((0, (0, 1)), (SINK_FINGERS - 1, (SINK_FINGERS - 1, SINK_FINGERS))):
        sinks.gate(cell, "vss", first, first, "bottom")
        rect(cell, "vss", "Metal1", sinks.strips[strips[0]] - 0.08, SINK_Y - 0.52,
             sinks.strips[strips[1]] + 0.08, SINK_Y - 0.2)
    return sinks, gate_y


def follower_row(cell):
    followers = Row(cell, "followers", FOLLOWER_FINGER, FOLLOWER_L, FOLLOWER_FINGERS, FOLLOWER_Y)
    sources = {2 + 2 * index: f"if_{side}" for index, side in enumerate(FOLLOWER_SOURCES)}

    # strips to their straps
    for k, x in enumerate(followers.strips):
        net = sources.get(k, "vdd_if")
        strip(cell, net, x, followers.bottom, followers.top)
        y1, y2 = FOLLOWER_STRAPS[net]
        cuts(cell, "Via2", x - 0.11, y1, x + 0.11, y2)
    for net, (y1, y2) in FOLLOWER_STRAPS.items():
        rect(cell, net, "Metal3", followers.x, y1, followers.strips[-1] + 0.15, y2)

    # gates, each group of fingers around its source strips
    # gate_p reaches its bar on the pad and gate_n through a riser below it.
    groups = []
    for k, net in sorted(sources.items()):
        gate = net.replace("if", "gate")
        if groups and groups[-1][0] == gate:
            groups[-1][2] = k
        else:
            groups.append([gate, k - 1, k])
    reach = {gate: [filter_heads()[gate][0]] for gate in GATE_BARS}
    for gate, first, last in groups:
        pad_y = followers.gate(cell, gate, first, last, "bottom")
        center = (followers.gates[first] + followers.gates[last]) / 2
        bar = sum(GATE_BARS[gate]) / 2
        if gate == "gate_n":
            rect(cell, gate, "Metal1", center - 0.15, bar - 0.2, center + 0.15, pad_y)
        via(cell, center, bar, "Metal1", "Metal2")
        reach[gate].append(center)
    for gate, (y1, y2) in GATE_BARS.items():
        rect(cell, gate, "Metal2", min(reach[gate]) - 0.2, y1, max(reach[gate]) + 0.2, y2)

    # dummies, gates to vdd_if over the top
    last = FOLLOWER_FINGERS - 1
    for finger, strips in ((0, (0, 1)), (last, (last, last + 1))):
        followers.gate(cell, "vdd_if", finger, finger, "top")
        rect(cell, "vdd_if", "Metal1", followers.strips[strips[0]] - 0.11, followers.top,
             followers.strips[strips[1]] + 0.11, followers.top + 0.52)


def filter_heads():
    """Centres of each filter's Metal1 heads, the gate side facing the axis."""
    gate_x = AXIS - 7.2
    middle = round(sum(GATE_BARS["gate_p"] + GATE_BARS["gate_n"]) / 4, 1)
    return {"gate_p": (gate_x, middle), "mix_p": (gate_x - 3.56, middle),
            "gate_n": (WIDTH - gate_x, middle), "mix_n": (WIDTH - gate_x + 3.56, middle)}


def filters(cell):
    heads = filter_heads()
    # The PCell's first head turns to face the axis on both sides.
    x, y = heads["gate_p"]
    device(cell, "xrf_p", "rppd", {"w": "2u", "l": "3u"}, x - 0.28, y - 1.0, rotation=90)
    x, y = heads["gate_n"]
    device(cell, "xrf_n", "rppd", {"w": "2u", "l": "3u"}, x + 0.28, y + 1.0, rotation=270)
    for gate in ("gate_p", "gate_n"):
        x, _ = heads[gate]
        via(cell, x, sum(GATE_BARS[gate]) / 2, "Metal1", "Metal2")
    for net in ("mix_p", "mix_n"):
        x, y = heads[net]
        stack(cell, net, x, y, "Metal1", "Metal4")
        column(cell, net, "Metal4", x, 0, y + 0.25)
        pin(cell, net, "Metal4", x - 0.5, 0, x + 0.5, 1.0)


def capacitors(cell):
    for name, gate, x, side in (("xcf_p", "gate_p", PLATE, 1), ("xcf_n", "gate_n", WIDTH - PLATE - CAP_SIDE, -1)):
        device(cell, name, "cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)}, x, PLATE)
        # The tab's stack sits TAB_DROP outside the MIM, where its Metal5 clears the plate.
        edge = x + CAP_SIDE if side == 1 else x
        riser = GATE_RISER[gate]
        rect(cell, gate, "TopMetal1", edge - side * 1.0, TAB_Y - 1.0, riser + side * 0.82, TAB_Y + 1.0)
        via(cell, riser, TAB_Y, "Metal3", "TopMetal1", 2, 2)
        bar = sum(GATE_BARS[gate]) / 2
        via(cell, riser, bar, "Metal2", "Metal3")
        column(cell, gate, "Metal3", riser, TAB_Y, bar + 0.2, 0.4)


def outputs(cell, sink_gate):
    # if lines from the sink straps past the follower straps to the top edge
    for net, x in IF_X.items():
        column(cell, net, "Metal4", x, SINK_STRAPS[net][0], TOP)
        for y1, y2 in (SINK_STRAPS[net], FOLLOWER_STRAPS[net]):
            cuts(cell, "Via3", x - 0.5, y1, x + 0.5, y2)
        pin(cell, net, "Metal4", x - 0.5, TOP - 1.0, x + 0.5, TOP)

    # supply up the gap between the plates
    y1, y2 = FOLLOWER_STRAPS["vdd_if"]
    column(cell, "vdd_if", "Metal4", AXIS, y1, TOP, 2.0)
    cuts(cell, "Via3", AXIS - 1.0, y1, AXIS + 1.0, y2)
    pin(cell, "vdd_if", "Metal4", AXIS - 1.0, TOP - 1.0, AXIS + 1.0, TOP)

    # sink gate down to the bottom edge
    stack(cell, "iref_if", AXIS, sink_gate, "Metal1", "Metal4")
    column(cell, "iref_if", "Metal4", AXIS, 0, sink_gate + 0.25)
    pin(cell, "iref_if", "Metal4", AXIS - 0.5, 0, AXIS + 0.5, 1.0)


def draw(layout):
    cell = layout.create_cell("ifbuf")
    sinks, sink_gate = sink_row(cell)
    ties(cell, sinks)
    follower_row(cell)
    filters(cell)
    capacitors(cell)
    outputs(cell, sink_gate)
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    print(drawing.write(draw(layout)))
