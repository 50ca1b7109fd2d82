import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402

TOP = 25.0
ACTIVE_TOP = TOP - 0.7
RAIL = 0.81
STRIP = 0.16
PAD = 0.29
NMOS_BOTTOM = 1.3

# resistor array
RES_X = 0.9
RES_PITCH = 1.4
RES_BOTTOM = 1.8
BOTTOM_UNIT = 15.0
TOP_UNIT = 15.5

# columns
DIVIDER_X = 13.0
VB_LNA_X = 13.55
LO_X = 13.6
SINK_X = 15.9
PD_X = 13.8
PO_X = 15.58
PMOS_BOTTOM = 19.1
LNA_Y = TOP - 3.32
TRUNK_X = 20.45
SUPPLY_X = 22.0
LO_TURN_X = 25.0
VB_GM_X = 55.55
STRAP_X = 58.0
GD_X = 66.0 - 0.405
TIE_X = 72.5
QD_X = 83.1 - 2.7
WIDTH = 91.0
LO_CM_X = WIDTH - 0.5

# rows of the long runs to the right
SUPPLY_Y = 8.0
LO_Y = 20.0


class Mos:
    """A vertical-finger nmos or pmos PCell and the places of its strips and gates."""

    def __init__(self, cell, name, kind, w, l, ng, x, y):
        drawing.device(cell, name, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        pitch = l + 0.38
        self.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
        self.l = l
        self.bottom = y
        self.top = y + w / ng

    def strip(self, cell, net, k, y):
        """Extends strip k from the active edge to y."""
        edge = self.bottom if y < self.bottom else self.top
        x = self.strips[k]
        drawing.rect(cell, net, "Metal1", x - STRIP / 2, edge, x + STRIP / 2, y)

    def pad(self, cell, net, k, side, top="Metal2"):
        """A via pad on strip k just outside the active, on the side given."""
        x = self.strips[k]
        y1, y2 = (self.top, self.top + PAD) if side == "top" else (self.bottom - PAD, self.bottom)
        drawing.rect(cell, net, "Metal1", x - PAD / 2, y1, x + PAD / 2, y2)
        if top == "Metal3":
            stack(cell, net, x, (y1 + y2) / 2)
        else:
            drawing.via(cell, x, (y1 + y2) / 2, "Metal1", top)
        return x, (y1 + y2) / 2

    def gate(self, cell, net, side, x1=None, x2=None):
        """Poly strap with a contact over every finger, and its Metal1 bar; returns the bar's centre y."""
        half = max(0.25, self.l / 2)
        left, right = self.gates[0] - half, self.gates[-1] + half
        sign = 1 if side == "top" else -1
        edge = self.top if side == "top" else self.bottom
        drawing.rect(cell, net, "GatPoly", left, edge + sign * 0.1, right, edge + sign * 0.6)
        drawing.rect(cell, net, "Metal1", min(left, x1 or left), edge + sign * 0.2,
                     max(right, x2 or right), edge + sign * 0.5)
        for x in self.gates:
            drawing.via(cell, x, edge + sign * 0.35, "GatPoly", "Metal1")
        return edge + sign * 0.35


def stack(cell, net, x, y, columns=1):
    """Metal1 to Metal3 via with a Metal2 landing large enough for M2.d."""
    drawing.via(cell, x, y, "Metal1", "Metal3", columns, 1)
    half = max(0.2, 0.21 * columns)
    drawing.rect(cell, net, "Metal2", x - half, y - 0.2, x + half, y + 0.2)


def vertical(cell, net, metal, x, y1, y2, width=0.4):
    drawing.rect(cell, net, metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def horizontal(cell, net, metal, y, x1, x2, width=0.29):
    drawing.rect(cell, net, metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def top_pin(cell, net, x, width=1.0, depth=0.8):
    drawing.pin(cell, net, "Metal3", x - width / 2, TOP - depth, x + width / 2, TOP)


def bottom_pin(cell, net, x, width=1.0, depth=0.8):
    drawing.pin(cell, net, "Metal3", x - width / 2, 0, x + width / 2, depth)


def draw(layout):
    cell = layout.create_cell("mirrors")

    # substrate ties
    drawing.device(cell, "xtie_bottom", "ptap1", {"w": f"{WIDTH - 0.06:.2f}u", "l": f"{RAIL - 0.03:.2f}u"}, 0.03, 0.03)
    drawing.rect(cell, "vss", "Metal1", 0.03, 0.03, WIDTH, RAIL)
    # The column between xmgd and xmqd keeps the tops of both within LU.b of a tie.
    # Its Metal3 strap joins the top vss pin to the bottom rail.
    drawing.device(cell, "xtie_column", "ptap1", {"w": "1u", "l": f"{ACTIVE_TOP - 14.5:.2f}u"}, TIE_X, 14.5)
    tie_x = TIE_X + 0.5
    vertical(cell, "vss", "Metal3", tie_x, 0, TOP, 1.0)
    for y in (RAIL / 2, 16.0, 19.0, 22.0):
        stack(cell, "vss", tie_x, y, 2)
    drawing.pin(cell, "vss", "Metal3", tie_x - 5.0, TOP - 1.0, tie_x + 5.0, TOP)
    drawing.rect(cell, "vss", "Metal1", 0.03, 0.03, 0.35, LNA_Y + 0.35)
    for k in range(8):
        drawing.via(cell, 3.4 + 0.6 * k, RAIL / 2, "Metal1", "Metal3", 1, 2)
    drawing.rect(cell, "vss", "Metal2", 3.1, 0.1, 7.7, 0.72)
    drawing.pin(cell, "vss", "Metal3", 3.0, 0, 8.0, RAIL)

    # lo divider, rlo_bottom on units 0 to 5 and rlo_top on units 6 to 8
    # Each resistor is a string of units as tall as xmgd, so that the block stays
    # short; lvs merges the units in series.
    units = []
    for i in range(9):
        x = RES_X + i * RES_PITCH
        length = BOTTOM_UNIT if i < 6 else TOP_UNIT
        name = f"xrlo_bottom_{i + 1}" if i < 6 else f"xrlo_top_{i - 5}"
        drawing.device(cell, name, "rhigh", {"w": "0.5u", "l": f"{length:g}u"}, x, RES_BOTTOM)
        units.append((x, RES_BOTTOM - 0.41, RES_BOTTOM + length + 0.41))
    for i in range(8):
        (x1, low, high), (x2, _, _) = units[i], units[i + 1]
        net = "lo_divider" if i == 5 else f"divider_{i + 1}"
        if i % 2:
            drawing.rect(cell, net, "Metal1", x1 + 0.02, low, x2 + 0.48, low + 0.26)
        else:
            drawing.rect(cell, net, "Metal1", x1 + 0.02, high - 0.26, x2 + 0.48, high)
    drawing.rect(cell, "vss", "Metal1", units[0][0] + 0.02, RAIL / 2, units[0][0] + 0.48, units[0][1] + 0.26)
    divider_x = (units[5][0] + units[6][0] + 0.5) / 2
    divider_y = units[5][1] + 0.13
    drawing.via(cell, divider_x, divider_y, "Metal1", "Metal2")
    lo_cm_tap = units[8][2] - 0.13
    horizontal(cell, "lo_cm", "Metal1", lo_cm_tap, units[8][0] + 0.02, TRUNK_X + 0.15, 0.26)
    stack(cell, "lo_cm", TRUNK_X, lo_cm_tap)

    # lna diode, one finger of the lna input device
    drawing.device(cell, "xmlna", "rfnmos", {"w": "10u", "l": "0.13u", "ng": 1}, 0, LNA_Y)
    drawing.rect(cell, "vb_lna", "Metal1", 5.9, LNA_Y + 2.0, 6.4, LNA_Y + 2.4)
    drawing.rect(cell, "vss", "Metal2", 0.03, LNA_Y + 1.3, 1.3, LNA_Y + 1.5)
    drawing.rect(cell, "vss", "Metal2", 0.03, LNA_Y + 0.95, 0.5, LNA_Y + 1.85)
    drawing.via(cell, 0.19, LNA_Y + 1.4, "Metal1", "Metal2", 1, 2)
    drain_y = LNA_Y + 1.92
    drawing.rect(cell, "vb_lna", "Metal3", 2.2, drain_y - 0.1, VB_LNA_X, drain_y + 0.1)
    drawing.pin(cell, "vb_lna", "Metal3", VB_LNA_X - 0.5, drain_y - 0.1, VB_LNA_X + 0.5, TOP)
    for k in range(9):
        drawing.via(cell, 2.4 + k, drain_y, "Metal2", "Metal3")

    # lna reference strap
    tie_y = LNA_Y - 1.78
    drawing.device(cell, "xrtie_lna", "rppd", {"w": "2u", "l": "0.5u"}, RES_X, tie_y)
    stack(cell, "iref_lna", 1.4, tie_y - 0.28)
    vertical(cell, "iref_lna", "Metal3", 1.4, 0, tie_y - 0.13)
    bottom_pin(cell, "iref_lna", 1.4)
    stack(cell, "vb_lna", 2.4, tie_y + 0.78)
    vertical(cell, "vb_lna", "Metal3", 2.4, tie_y + 0.63, drain_y)

    # lo common mode replica
    lo = Mos(cell, "xmlo", "nmos", 2.86, 0.13, 1, LO_X, NMOS_BOTTOM)
    lo.strip(cell, "vss", 0, RAIL / 2)
    lo_x, lo_y = lo.pad(cell, "lo_cm", 1, "bottom", "Metal3")
    horizontal(cell, "lo_cm", "Metal3", lo_y, lo_x, TRUNK_X)
    vertical(cell, "lo_cm", "Metal3", TRUNK_X, lo_y - PAD / 2, PMOS_BOTTOM + 4.4, 0.5)
    gate_y = lo.gate(cell, "lo_divider", "top", x1=DIVIDER_X + 0.3)
    drawing.via(cell, DIVIDER_X + 0.45, gate_y, "Metal1", "Metal2")
    drawing.wire(cell, "lo_divider", "Metal2",
                 [(divider_x, divider_y), (DIVIDER_X, divider_y), (DIVIDER_X, gate_y), (DIVIDER_X + 0.45, gate_y)], 0.2)

    # pmos gate sink
    sink = Mos(cell, "xmsink", "nmos", 1.7, 0.13, 1, SINK_X, NMOS_BOTTOM)
    sink.strip(cell, "vss", 0, RAIL / 2)
    sink_x, sink_y = sink.pad(cell, "pmos_gate", 1, "bottom")
    vb_gm_y = sink.gate(cell, "vb_gm", "top", x2=STRAP_X + 1.0)
    stack(cell, "vb_gm", VB_GM_X, vb_gm_y)

    # pmos mirror
    pd = Mos(cell, "xmpd", "pmos", 4, 0.5, 1, PD_X, PMOS_BOTTOM)
    po = Mos(cell, "xmpo", "pmos", 16, 0.5, 4, PO_X, PMOS_BOTTOM)
    well_top = pd.top + 0.6
    well_left, well_right = PD_X - 0.2, PD_X + 5.8
    drawing.device(cell, "xtie_well", "ntap1", {"w": f"{well_right - well_left:g}u", "l": "1u"}, well_left, well_top)
    # One pSD over both devices: their own pSD would leave a 0.24 um notch (pSD.b).
    drawing.rect(cell, "vdd_mix", "pSD", PD_X - 0.18, PMOS_BOTTOM - 0.3, PO_X + 3.82 + 0.18, pd.top + 0.3)
    drawing.rect(cell, "vdd_mix", "NWell", well_left - 0.24, PMOS_BOTTOM - 0.31, well_right + 0.24, well_top + 1.24)
    pd.strip(cell, "pmos_gate", 0, PMOS_BOTTOM - 0.3)
    pd.strip(cell, "vdd_mix", 1, well_top + 0.5)
    gate_y = po.gate(cell, "pmos_gate", "bottom", x1=pd.strips[0] - STRIP / 2)
    pd.gate(cell, "pmos_gate", "bottom")
    drawing.via(cell, sink_x, gate_y, "Metal1", "Metal2")
    vertical(cell, "pmos_gate", "Metal2", sink_x, sink_y, gate_y, 0.29)
    for k in (0, 2, 4):
        po.strip(cell, "vdd_mix", k, well_top + 0.5)
    for k in (1, 3):
        _, pad_y = po.pad(cell, "lo_cm", k, "top")
    horizontal(cell, "lo_cm", "Metal2", pad_y, po.strips[1] - PAD / 2, TRUNK_X + 0.15)
    drawing.via(cell, TRUNK_X, pad_y, "Metal2", "Metal3")
    for k in range(5):
        drawing.via(cell, PD_X + 0.8 + 1.1 * k, well_top + 0.5, "Metal1", "Metal2", 2, 1)
    drawing.rect(cell, "vdd_mix", "Metal2", PD_X + 0.4, well_top + 0.3, SUPPLY_X + 0.3, well_top + 0.7)

    # supply run to the right edge
    vertical(cell, "vdd_mix", "Metal2", SUPPLY_X, SUPPLY_Y - 0.3, well_top + 0.7, 0.6)
    horizontal(cell, "vdd_mix", "Metal2", SUPPLY_Y, SUPPLY_X - 0.3, WIDTH - 0.1, 0.6)
    drawing.via(cell, WIDTH - 1.0, SUPPLY_Y, "Metal2", "Metal3", 2, 2)
    drawing.pin(cell, "vdd_mix", "Metal3", WIDTH - 2.0, SUPPLY_Y - 1.5, WIDTH, SUPPLY_Y + 1.5)

    # lo_cm run to the quad replica and the pin at the right
    horizontal(cell, "lo_cm", "Metal3", LO_Y, TRUNK_X, LO_TURN_X + 0.2, 0.4)
    drawing.via(cell, LO_TURN_X, LO_Y, "Metal2", "Metal3")
    horizontal(cell, "lo_cm", "Metal2", LO_Y, LO_TURN_X - 0.2, LO_CM_X + 0.2, 0.4)
    drawing.via(cell, LO_CM_X, LO_Y, "Metal2", "Metal3")

    # gm bias, a gm finger under a quad replica
    # xmgd's left strip is its source, so that its drain faces xmqd.
    qd = Mos(cell, "xmqd", "nmos", 100, 0.13, 10, QD_X, ACTIVE_TOP - 10)
    gd = Mos(cell, "xmgd", "nmos", 23, 0.13, 1, GD_X, NMOS_BOTTOM)
    replica_y = qd.bottom - 0.65
    for k in range(0, 11, 2):
        qd.strip(cell, "replica_drain", k, replica_y - 0.15)
    horizontal(cell, "replica_drain", "Metal1", replica_y, gd.strips[1] - STRIP / 2, qd.strips[10] + STRIP / 2, 0.3)
    for k in range(1, 11, 2):
        _, drain_y = qd.pad(cell, "iref_mix", k, "bottom")
    horizontal(cell, "iref_mix", "Metal2", drain_y, STRAP_X - 0.2, qd.strips[9] + PAD / 2)
    gate_y = qd.gate(cell, "lo_cm", "top", x2=LO_CM_X + 0.15)
    stack(cell, "lo_cm", LO_CM_X, gate_y)
    vertical(cell, "lo_cm", "Metal3", LO_CM_X, LO_Y - 0.5, TOP, 1.0)
    top_pin(cell, "lo_cm", LO_CM_X)
    gd.strip(cell, "vss", 0, RAIL / 2)
    gate_y = gd.gate(cell, "vb_gm", "top", x1=VB_GM_X - 0.15)
    stack(cell, "vb_gm", VB_GM_X, gate_y)
    vertical(cell, "vb_gm", "Metal3", VB_GM_X, vb_gm_y - 0.15, TOP)
    top_pin(cell, "vb_gm", VB_GM_X)

    # gm reference strap
    drawing.device(cell, "xrtie_mix", "rppd", {"w": "2u", "l": "0.5u"}, STRAP_X - 1.0, vb_gm_y + 0.28)
    stack(cell, "iref_mix", STRAP_X, vb_gm_y + 1.06)
    drawing.via(cell, STRAP_X, drain_y, "Metal2", "Metal3")
    vertical(cell, "iref_mix", "Metal3", STRAP_X, 0, drain_y + 0.1)
    bottom_pin(cell, "iref_mix", STRAP_X)
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    print(drawing.write(draw(layout)))
