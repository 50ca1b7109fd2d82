import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402
from drawing import device, pin, rect, square, um, via  # noqa: E402

PITCH = 0.51
VIA = 0.19
GM_FINGER = 23.0
QUAD_FINGER = 10.0

# floorplan
CIF_X, CIF_SIDE = 138.0, 44.7
RIGHT, TOP = CIF_X + CIF_SIDE + 2.3, 98.8
GM_X = 8.0
QUAD_X = 23.8
QUAD_PIECE = 3.2
ROW_Y = 6.0
CHANNEL_Y = ROW_Y + QUAD_FINGER + 2.4
TOP_ROW_Y = CHANNEL_Y + 2.4
TIE_BOTTOM = (4.6, 5.5)
TIE_TOP = (32.2, 33.0)
TIE_COLUMNS = [(6.6, 7.4), (18.08, 18.88), (36.34, 37.14)]
BAR_A, BAR_B = (19.3, 20.3), (20.9, 21.9)
BAR_MIX_P, BAR_MIX_N = (37.8, 38.8), (39.4, 40.4)
MIX_P_Y, MIX_N_Y = (43.0, 44.2), (40.8, 42.0)
GATE_REF_Y = 35.0
XCIN = (0.6, 46.6, 51.6)
SHIELD_X = (53.4, 56.3)

# lo gate route
LO_COLUMN = {"lo_gate_p": 57.0, "lo_gate_n": 58.5}
LO_TURN = {"lo_gate_p": 51.4, "lo_gate_n": 50.0}
LO_AXIS = 95.0
LO_CAP_Y = 60.0
TAB_OFFSET = 3.8
TAB_DROP = 2.0
PROBE_Y = 24.0

# mix lanes down to the common-mode hold, under xcif_n
LANE_X = {"mix_p": CIF_X + CIF_SIDE / 2 - 1.7, "mix_n": CIF_X + CIF_SIDE / 2 + 1.7}
LANE_WIDTH = 2.4
LANE_BOTTOM = -7.9


def tie(cell, x1, y1, x2, y2):
    device(cell, "tie", "ptap1", {"w": um(x2 - x1), "l": um(y2 - y1)}, x1, y1)


def via_column(cell, net, layer, x, y1, y2, pitch=0.41, size=VIA):
    count = int((y2 - y1 - size) / pitch) + 1
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        square(cell, net, layer, x, start + k * pitch, size / 2)


def stack(cell, net, x, y, bottom, top, columns=1, rows=1):
    # The kit's stack leaves pads below the minimum metal areas, so 0.5 um pads go on top.
    via(cell, x, y, bottom, top, columns, rows)
    metals = drawing.METALS
    for metal in metals[metals.index(bottom):metals.index(top) + 1]:
        if metal != "TopMetal1":
            square(cell, net, metal, x, y, 0.25)


def strip(cell, net, x, y1, y2):
    # widened for Via1
    rect(cell, net, "Metal1", x - 0.11, y1, x + 0.11, y2)
    rect(cell, net, "Metal2", x - 0.11, y1, x + 0.11, y2)
    via_column(cell, net, "Via1", x, y1 + 0.05, y2 - 0.05)


def strap_via(cell, net, x, strap):
    via_column(cell, net, "Via2", x, strap[0] + 0.1, strap[1] - 0.1, 0.45)


def bar_via(cell, net, bar, strap):
    for x in (bar[0] + 0.25, bar[1] - 0.25):
        via_column(cell, net, "Via3", x, strap[0] + 0.1, strap[1] - 0.1, 0.45)


def gate_strap(cell, net, centers, edge, direction):
    def y(offset):
        return edge + direction * offset
    for center in centers:
        rect(cell, net, "GatPoly", center - 0.065, edge, center + 0.065, y(0.4))
        rect(cell, net, "Cont", center - 0.08, y(0.52), center + 0.08, y(0.68))
    rect(cell, net, "GatPoly", centers[0] - 0.15, y(0.4), centers[-1] + 0.15, y(0.8))
    rect(cell, net, "Metal1", centers[0] - 0.13, y(0.47), centers[-1] + 0.13, y(0.73))
    return y(0.6)


def riser(cell, net, x, y1, y2):
    rect(cell, net, "Metal1", x - 0.15, min(y1, y2) - 0.13, x + 0.15, max(y1, y2) + 0.13)
    via(cell, x, y2, "Metal1", "Metal2")


def cap(cell, name, size, x, y):
    device(cell, name, "cmim", {"w": um(size), "l": um(size)}, x, y)
    return x, y, x + size, y + size


def tab(cell, net, mim, side, along, bottom):
    # The stack sits TAB_DROP outside the MIM, where its Metal5 clears the bottom plate.
    x1, y1, x2, y2 = mim
    reach = TAB_DROP + 0.82
    if side == "left":
        point = (x1 - TAB_DROP, along)
        rect(cell, net, "TopMetal1", x1 - reach, along - 1.0, x1 + 1.0, along + 1.0)
    elif side == "bottom":
        point = (along, y1 - TAB_DROP)
        rect(cell, net, "TopMetal1", along - 1.0, y1 - reach, along + 1.0, y1 + 1.0)
    else:
        point = (along, y2 + TAB_DROP)
        rect(cell, net, "TopMetal1", along - 1.0, y2 - 1.0, along + 1.0, y2 + reach)
    via(cell, *point, bottom, "TopMetal1", 2, 2)
    return point


def lo_lengths():
    lengths = {}
    for net, side in (("lo_gate_p", -1), ("lo_gate_n", 1)):
        end = LO_AXIS + side * TAB_OFFSET
        lengths[net] = (end - QUAD_X) + (LO_CAP_Y - TAB_DROP - quad_line(net))
    return lengths


def quad_line(net):
    return CHANNEL_Y + (0.5 if net == "lo_gate_p" else -0.5)


def ties(cell):
    left, right = TIE_COLUMNS[0][0], TIE_COLUMNS[-1][1]
    tie(cell, left, TIE_BOTTOM[0], right, TIE_BOTTOM[1])
    tie(cell, left, TIE_TOP[0], right, TIE_TOP[1])
    for x1, x2 in TIE_COLUMNS:
        tie(cell, x1, TIE_BOTTOM[1], x2, TIE_TOP[0])
    for metal in ("Metal1", "Metal2"):
        rect(cell, "vss", metal, left + 0.1, TIE_BOTTOM[0] + 0.1, right - 0.1, TIE_BOTTOM[1] - 0.1)
    rect(cell, "vss", "Metal3", left, 0, right, TIE_BOTTOM[1])
    x = left + 0.6
    while x < right - 0.4:
        via(cell, x, sum(TIE_BOTTOM) / 2, "Metal1", "Metal3", 1, 2)
        x += 1.2
    pin(cell, "vss", "Metal3", left + 0.1, 0, right - 0.1, 4.0)


def gm_pair(cell):
    # dummy, A B B A A B B A, dummy
    pieces = [("dummy", 1)] + [(name, 2) for name in "ABBAABBA"] + [("dummy", 1)]
    nets = {"A": ("gate_rf", "gm_drain_a"), "B": ("gate_ref", "gm_drain_b"), "dummy": ("vss", "vss")}
    names = {"A": "xmgm_rf", "B": "xmgm_ref", "dummy": "dummy"}
    top = ROW_Y + GM_FINGER
    straps = {"gm_drain_a": (ROW_Y + 9.5, ROW_Y + 11.0), "gm_drain_b": (ROW_Y + 12.0, ROW_Y + 13.5)}
    lines = {"gate_ref": ROW_Y + 24.45, "gate_rf": ROW_Y + 25.35}
    finger = 0
    for index, (kind, count) in enumerate(pieces):
        gate, drain = nets[kind]
        x = GM_X + PITCH * finger
        device(cell, f"{names[kind]}.{index}", "nmos",
               {"w": um(GM_FINGER * count), "l": "0.13u", "ng": count}, x, ROW_Y)
        centers = [x + 0.405 + PITCH * k for k in range(count)]
        bar = gate_strap(cell, gate, centers, top, 1)
        for k in range(count + 1):
            strip_x = x + 0.15 + PITCH * k
            if k % 2 == 0 or kind == "dummy":
                rect(cell, "vss", "Metal1", strip_x - 0.08, TIE_BOTTOM[0] + 0.3, strip_x + 0.08, ROW_Y + 0.1)
            else:
                strip(cell, drain, strip_x, ROW_Y, top)
                strap_via(cell, drain, strip_x, straps[drain])
        if kind == "dummy":
            outer = x + 0.15 + (PITCH if index else 0)
            rect(cell, "vss", "Metal1", outer - 0.08, top - 0.1, outer + 0.08, bar + 0.13)
            rect(cell, "vss", "Metal1", min(outer, centers[0]) - 0.08, bar - 0.13,
                 max(outer, centers[0]) + 0.13, bar + 0.13)
        else:
            riser(cell, gate, sum(centers) / 2, bar, lines[gate])
        finger += count
    right = GM_X + PITCH * finger + 0.3
    for net, (y1, y2) in straps.items():
        bar = BAR_A if net == "gm_drain_a" else BAR_B
        rect(cell, net, "Metal3", GM_X, y1, bar[1], y2)
        bar_via(cell, net, bar, (y1, y2))
    rect(cell, "gate_ref", "Metal2", 2.8, lines["gate_ref"] - 0.25, right, lines["gate_ref"] + 0.25)
    rect(cell, "gate_rf", "Metal2", 0.9, lines["gate_rf"] - 0.25, right, lines["gate_rf"] + 0.25)
    return lines


def quad(cell):
    # Each device is two halves on a diagonal. Both rows run p p n n or n n p p
    # in gate, so each lo gate line of the channel takes two short risers and
    # two long ones.
    devices = {"xmq_a1": ("lo_gate_p", "mix_p", "gm_drain_a"), "xmq_a2": ("lo_gate_n", "mix_n", "gm_drain_a"),
               "xmq_b1": ("lo_gate_p", "mix_n", "gm_drain_b"), "xmq_b2": ("lo_gate_n", "mix_p", "gm_drain_b")}
    rows = [(ROW_Y, ["xmq_a2", "xmq_b2", "xmq_b1", "xmq_a1"], 1),
            (TOP_ROW_Y, ["xmq_a1", "xmq_b1", "xmq_b2", "xmq_a2"], -1)]
    offsets = {"gm_drain_a": (0.4, 1.9), "gm_drain_b": (2.5, 4.0), "mix_p": (6.0, 7.5), "mix_n": (8.1, 9.6)}
    bars = {"gm_drain_a": BAR_A, "gm_drain_b": BAR_B, "mix_p": BAR_MIX_P, "mix_n": BAR_MIX_N}
    width = 3 * QUAD_PIECE + 4 * PITCH + 0.3
    for bottom, names, direction in rows:
        edge = bottom + QUAD_FINGER if direction == 1 else bottom
        straps = {net: (bottom + a, bottom + b) for net, (a, b) in offsets.items()}
        if direction == -1:
            # the mix straps swap rows, so each lies next to gm_drain_b once
            straps["mix_p"], straps["mix_n"] = straps["mix_n"], straps["mix_p"]
        for column, name in enumerate(names):
            gate, drain, source = devices[name]
            x = QUAD_X + QUAD_PIECE * column
            device(cell, f"{name}.{'bottom' if direction == 1 else 'top'}", "nmos",
                   {"w": um(4 * QUAD_FINGER), "l": "0.13u", "ng": 4}, x, bottom)
            for k in range(5):
                net = source if k % 2 == 0 else drain
                strip_x = x + 0.15 + PITCH * k
                strip(cell, net, strip_x, bottom, bottom + QUAD_FINGER)
                strap_via(cell, net, strip_x, straps[net])
            centers = [x + 0.405 + PITCH * k for k in range(4)]
            bar = gate_strap(cell, gate, centers, edge, direction)
            riser(cell, gate, x + (1.6 if direction == 1 else 0.7), bar, quad_line(gate))
        for net, (y1, y2) in straps.items():
            bar = bars[net]
            if net.startswith("gm"):
                rect(cell, net, "Metal3", bar[0], y1, QUAD_X + width, y2)
            else:
                rect(cell, net, "Metal3", QUAD_X, y1, bar[1], y2)
            bar_via(cell, net, bar, (y1, y2))

    # bars and mix lines
    for net, (x1, x2), (y1, y2) in [
            ("gm_drain_a", BAR_A, (ROW_Y + 0.4, TOP_ROW_Y + 1.9)),
            ("gm_drain_b", BAR_B, (ROW_Y + 2.5, TOP_ROW_Y + 4.0)),
            ("mix_p", BAR_MIX_P, (ROW_Y + 6.0, MIX_P_Y[1])),
            ("mix_n", BAR_MIX_N, (ROW_Y + 8.1, MIX_N_Y[1]))]:
        rect(cell, net, "Metal4", x1, y1, x2, y2)
    rect(cell, "mix_p", "Metal4", BAR_MIX_P[0], MIX_P_Y[0], RIGHT, MIX_P_Y[1])
    rect(cell, "mix_n", "Metal4", BAR_MIX_N[0], MIX_N_Y[0], RIGHT, MIX_N_Y[1])


def bias(cell, gm_lines):
    # gate bias
    for name, x, net in [("xrbias_rf", 1.0, "gate_rf"), ("xrbias_ref", 3.0, "gate_ref")]:
        device(cell, name, "rhigh", {"w": "0.5u", "l": "7u"}, x, 10.0)
        riser(cell, net, x + 0.25, 17.28, gm_lines[net])
    rect(cell, "vb_gm", "Metal1", 1.02, 9.59, 3.48, 9.85)
    stack(cell, "vb_gm", 2.25, 9.72, "Metal1", "Metal3")
    rect(cell, "vb_gm", "Metal3", 1.75, 0, 2.75, 9.97)
    pin(cell, "vb_gm", "Metal3", 1.75, 0, 2.75, 2.0)

    # rf coupling
    x0, y0, size = XCIN
    xcin = cap(cell, "xcin", size, x0, y0)
    x, y = tab(cell, "gate_rf", xcin, "bottom", 2.0, "Metal2")
    rect(cell, "gate_rf", "Metal2", x - 0.3, gm_lines["gate_rf"], x + 0.3, y)
    pin(cell, "lna_out", "Metal5", 0, 69.5, 4.0, 75.5)

    # reference gate ground
    xcref = cap(cell, "xcref", 36.5, 92.5, 1.0)
    x, y = tab(cell, "gate_ref", xcref, "left", GATE_REF_Y, "Metal3")
    stack(cell, "gate_ref", 4.5, gm_lines["gate_ref"], "Metal2", "Metal3")
    rect(cell, "gate_ref", "Metal3", 4.0, gm_lines["gate_ref"], 5.0, GATE_REF_Y + 0.5)
    rect(cell, "gate_ref", "Metal3", 4.0, GATE_REF_Y - 0.5, x, GATE_REF_Y + 0.5)
    return xcref


def shield(cell):
    # A vss wall between xcin and xclo_p. Without it the plates couple 3 fF of
    # lo_p into lna_out and 3 fF of lo_gate_p into gate_rf, from one side only.
    x1, x2 = SHIELD_X
    bottom = XCIN[1] - 0.6 - 1.6
    rect(cell, "vss", "Metal5", x1, bottom, x2, TOP)
    rect(cell, "vss", "TopMetal1", x1 + 0.5, XCIN[1], x2 - 0.5, TOP)
    via_column(cell, "vss", "TopVia1", (x1 + x2) / 2, XCIN[1] + 0.5, TOP - 0.5, 0.9, 0.42)
    corner = TIE_COLUMNS[-1][0] + 0.4
    rect(cell, "vss", "Metal5", corner - 0.5, bottom, x2, bottom + 1.0)
    rect(cell, "vss", "Metal5", corner - 0.5, sum(TIE_TOP) / 2, corner + 0.5, bottom + 1.0)
    stack(cell, "vss", corner, sum(TIE_TOP) / 2, "Metal1", "Metal5")


def lo(cell):
    # lo_gate_n starts 1 um lower in the channel and ends 2 TAB_OFFSET further
    # right, so lo_gate_p takes a bump that makes the two lines equal.
    lengths = lo_lengths()
    bump = (lengths["lo_gate_n"] - lengths["lo_gate_p"]) / 2
    left, right = 66.0, 68.0

    # caps and gate lines
    for net, side in [("lo_gate_p", -1), ("lo_gate_n", 1)]:
        x = LO_AXIS - 37.5 if side < 0 else LO_AXIS + 1.0
        mim = cap(cell, net.replace("lo_gate", "xclo"), 36.5, x, LO_CAP_Y)
        end = LO_AXIS + side * TAB_OFFSET
        column, turn = LO_COLUMN[net], LO_TURN[net]
        x, y = tab(cell, net, mim, "bottom", end, "Metal2")
        rect(cell, net, "Metal2", QUAD_X, quad_line(net) - 0.3, column + 0.3, quad_line(net) + 0.3)
        rect(cell, net, "Metal2", column - 0.3, quad_line(net) - 0.3, column + 0.3, turn + 0.3)
        for x1, x2 in ([(column, left), (right, end)] if net == "lo_gate_p" else [(column, end)]):
            rect(cell, net, "Metal2", x1 - 0.3, turn - 0.3, x2 + 0.3, turn + 0.3)
        rect(cell, net, "Metal2", end - 0.3, turn - 0.3, end + 0.3, y)
        center = (mim[0] + mim[2]) / 2
        pin(cell, net.replace("_gate", ""), "Metal5", center - 3.0, mim[3], center + 3.0, TOP)
    turn = LO_TURN["lo_gate_p"]
    for x in (left, right):
        rect(cell, "lo_gate_p", "Metal2", x - 0.3, turn, x + 0.3, turn + bump + 0.3)
    rect(cell, "lo_gate_p", "Metal2", left - 0.3, turn + bump - 0.3, right + 0.3, turn + bump + 0.3)

    # bias resistors
    axis = sum(LO_COLUMN.values()) / 2
    for name, net, side in [("xrlo_p", "lo_gate_p", -1), ("xrlo_n", "lo_gate_n", 1)]:
        x = axis + side * 2.75 - 0.25
        device(cell, name, "rhigh", {"w": "0.5u", "l": "10u"}, x, 21.0)
        line = LO_COLUMN[net]
        rect(cell, net, "Metal1", min(x + 0.02, line - 0.15), 20.59, max(x + 0.48, line + 0.15), 20.85)
        via(cell, line, 20.72, "Metal1", "Metal2")
        stack(cell, "lo_cm", x + 0.25, 31.28, "Metal1", "Metal3")

    # common mode
    xclo_cm = cap(cell, "xclo_cm", 25.8, 62.5, 1.0)
    x, y = tab(cell, "lo_cm", xclo_cm, "top", 64.0, "Metal3")
    rect(cell, "lo_cm", "Metal3", 50.5, 31.0, x + 0.5, 31.6)
    rect(cell, "lo_cm", "Metal3", x - 0.5, y, x + 0.5, 31.6)
    rect(cell, "lo_cm", "Metal3", 50.5, 0, 51.5, 31.6)
    pin(cell, "lo_cm", "Metal3", 50.5, 0, 51.5, 2.0)

    # noise bench probes
    for net, x in LO_COLUMN.items():
        stack(cell, net, x, PROBE_Y, "Metal2", "Metal3")
        square(cell, net, "Metal3", x, PROBE_Y, 0.5)
    return xclo_cm


def loads(cell):
    # The order is antisymmetric about the middle of the row, so the p and n
    # strings are mirror images. Heads reach their lanes through Metal1 stubs.
    order = ["dummy", "p3", "n2", "p4", "n1", "p5", "n5", "p1", "n4", "p2", "n3", "dummy"]
    top_heads = {"p1": "load_p1", "p2": "load_p1", "p3": "vdd_mix", "p4": "load_p4", "p5": "load_p4"}
    bottom_heads = {"p1": "vdd_mix", "p2": "mix_p", "p3": "load_p3", "p4": "load_p3", "p5": "mix_p"}
    for heads in (top_heads, bottom_heads):
        for unit, net in list(heads.items()):
            heads["n" + unit[1]] = net.replace("_p", "_n")
        heads["dummy"] = "vdd_mix"
    body, x0, pitch = 50.0, 101.5, 2.9
    lanes = {"load_p1": ("Metal3", body + 4.0), "load_p4": ("Metal3", body + 4.0),
             "load_n1": ("Metal2", body + 3.0), "load_n4": ("Metal2", body + 3.0),
             "load_p3": ("Metal2", body - 1.3), "mix_p": ("Metal2", body - 1.3),
             "mix_n": ("Metal3", body - 2.3), "load_n3": ("Metal3", body - 2.3)}
    spans = {}
    for index, unit in enumerate(order):
        x = x0 + pitch * index
        device(cell, "dummy" if unit == "dummy" else f"xrl_{unit}", "rppd", {"w": "2u", "l": "1.7u"}, x, body)
        center = x + 1.0
        for head, net in [(body + 1.98, top_heads[unit]), (body - 0.28, bottom_heads[unit])]:
            if net == "vdd_mix":
                stack(cell, net, center, head, "Metal1", "Metal5")
                continue
            metal, y = lanes[net]
            rect(cell, net, "Metal1", center - 0.2, min(head, y), center + 0.2, max(head, y))
            stack(cell, net, center, y, "Metal1", metal)
            spans.setdefault((net, metal, y), []).append(center)
    # lane segments
    for (net, metal, y), centers in spans.items():
        rect(cell, net, metal, min(centers) - 0.25, y - 0.2, max(centers) + 0.25, y + 0.2)
    rect(cell, "vdd_mix", "Metal5", x0 - 0.5, body - 4.0, x0 + pitch * 11 + 2.5, body + 6.0)

    # supply pin, up between xclo_n and xcif_p
    # Its TopMetal1 wall keeps xcif_p's plate off xclo_n's, as the vss wall
    # does for xcin and xclo_p on the other side.
    rect(cell, "vdd_mix", "Metal5", 134.0, body, 136.4, TOP)
    rect(cell, "vdd_mix", "TopMetal1", 134.25, LO_CAP_Y, 136.15, TOP)
    via_column(cell, "vdd_mix", "TopVia1", 135.2, LO_CAP_Y + 0.5, TOP - 0.5, 0.9, 0.42)
    pin(cell, "vdd_mix", "Metal5", 134.0, 93.0, 140.0, TOP)

    # mix taps
    for net, index, line in [("mix_p", 7, MIX_P_Y), ("mix_n", 4, MIX_N_Y)]:
        metal, lane = lanes[net]
        x = x0 + pitch * index + 1.0
        if metal == "Metal2":
            stack(cell, net, x, lane, "Metal2", "Metal3")
        rect(cell, net, "Metal3", x - 0.5, line[0], x + 0.5, lane)
        for offset in (-0.25, 0.25):
            square(cell, net, "Via3", x + offset, sum(line) / 2, VIA / 2)


def mix(cell):
    # if caps, mirror images about the mix lines
    xcif_p = cap(cell, "xcif_p", CIF_SIDE, CIF_X, MIX_P_Y[1] + 2.8)
    xcif_n = cap(cell, "xcif_n", CIF_SIDE, CIF_X, MIX_N_Y[0] - 2.8 - CIF_SIDE)
    x, y = tab(cell, "mix_p", xcif_p, "bottom", CIF_X + 3.0, "Metal4")
    rect(cell, "mix_p", "Metal4", x - 0.5, MIX_P_Y[0], x + 0.5, y + 0.3)
    x, y = tab(cell, "mix_n", xcif_n, "top", CIF_X + 3.0, "Metal4")
    rect(cell, "mix_n", "Metal4", x - 0.5, y - 0.3, x + 0.5, MIX_N_Y[1])
    rect(cell, "vss", "Metal5", RIGHT - 9.0, xcif_n[3], RIGHT - 5.0, xcif_p[1])
    pin(cell, "mix_p", "Metal4", RIGHT - 2.0, MIX_P_Y[0], RIGHT, MIX_P_Y[1])
    pin(cell, "mix_n", "Metal4", RIGHT - 2.0, MIX_N_Y[0], RIGHT, MIX_N_Y[1])

    # lanes
    # The mix_p lane starts on the upper line, and the common-mode hold gives
    # it the upper of its two straps, so that both bleed drains see one length.
    for net, line in (("mix_p", MIX_P_Y), ("mix_n", MIX_N_Y)):
        x1, x2 = LANE_X[net] - LANE_WIDTH / 2, LANE_X[net] + LANE_WIDTH / 2
        rect(cell, net, "Metal3", x1, LANE_BOTTOM, x2, line[1])
        drawing.cuts(cell, "Via3", x1, line[0], x2, line[1])
        pin(cell, net, "Metal3", x1, LANE_BOTTOM, x2, LANE_BOTTOM + 1.0)
    return xcif_n


def ground(cell, plates):
    # vss spine
    rect(cell, "vss", "Metal4", 30.0, 0.4, plates[-1][1], 2.4)
    for x1, x2, cut in [(30.0, 37.0, "Via3")] + [(x1, x2, "Via4") for x1, x2 in plates]:
        x = x1 + 0.4
        while x < x2 - 0.4:
            for y in (0.9, 1.9):
                square(cell, "vss", cut, x, y, VIA / 2)
            x += 0.8


def probes():
    """Centres of the Metal3 spots that the noise bench's quad hold reaches."""
    return {net: (x, PROBE_Y) for net, x in LO_COLUMN.items()}


def draw(layout):
    cell = layout.create_cell("gilbert")
    ties(cell)
    gm_lines = gm_pair(cell)
    quad(cell)
    xcref = bias(cell, gm_lines)
    shield(cell)
    xclo_cm = lo(cell)
    loads(cell)
    xcif_n = mix(cell)
    ground(cell, [(xclo_cm[0], xclo_cm[2]), (xcref[0], xcref[2]), (xcif_n[0], xcif_n[2])])
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    cell = draw(layout)
    print(drawing.write(cell))
    for net, found in sorted(drawing.pins(cell).items()):
        for metal, box in found:
            print(f"pin {net}: {metal} {box}")
    for net, (x, y) in probes().items():
        print(f"probe {net}: Metal3 at ({x:.2f}, {y:.2f})")
