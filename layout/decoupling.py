import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402
from drawing import rect, stack  # noqa: E402

# one row of fingers, 15 of w = 5 um and l = 2 um
FINGERS = 15
FINGER_WIDTH = 5.0
LENGTH = 2.0
PITCH = LENGTH + 0.38
ACTIVE = FINGERS * PITCH + 0.3

# rows of an array, from the tie row up
TIE = 0.8
SIDE_GAP = 0.7
BAR_GAP = 0.4
BAR = 0.8
STRIP = 0.5
GATE_GAP = 1.2
PAIR = 2 * FINGER_WIDTH + GATE_GAP + STRIP + BAR + STRIP
PAIRS = 3
ARRAYS = 3
ARRAY = BAR_GAP + BAR + PAIRS * PAIR + BAR_GAP
SECTION_WIDTH = 2 * (TIE + SIDE_GAP) + ACTIVE
SECTION_HEIGHT = TIE + ARRAYS * (ARRAY + TIE)

# the upper grid, fingers on Metal4 to TopMetal1 across the arrays
GRID = 7
GRID_WIDTH = 3.4
GRID_PITCH = 5.1

# block
BUS = 10.0
SECTION_Y = 17.0
DAMPED_X = SECTION_WIDTH + 2.0
WIDTH = DAMPED_X + SECTION_WIDTH
TOP_BUS_Y = SECTION_Y + SECTION_HEIGHT + 2.0
HEIGHT = TOP_BUS_Y + BUS

# damping resistor and its bars
RESISTOR_Y = 12.0
DAMP_BAR = (13.0, 15.0)
VSS_BAR = (8.0, 10.0)


def ties(cell, name, x, y):
    """Tie rows under, between and over the arrays, and columns at both sides."""
    for j in range(ARRAYS + 1):
        row_y = y + j * (ARRAY + TIE)
        drawing.device(cell, f"{name}_tie_row_{j}", "ptap1", {"w": f"{SECTION_WIDTH:.2f}u", "l": f"{TIE:g}u"}, x, row_y)
        rect(cell, "vss", "Metal1", x, row_y, x + SECTION_WIDTH, row_y + TIE)
    for j in range(ARRAYS):
        column_y = y + j * (ARRAY + TIE) + TIE
        for k, column_x in enumerate((x, x + SECTION_WIDTH - TIE)):
            drawing.device(cell, f"{name}_tie_column_{j}_{k}", "ptap1", {"w": f"{TIE:g}u", "l": f"{ARRAY:.2f}u"}, column_x, column_y)
            rect(cell, "vss", "Metal1", column_x, column_y, column_x + TIE, column_y + ARRAY)


def section(cell, name, sd_net, x, y):
    """One device as arrays of row pairs; returns the y ranges of its gate bars and of its source and drain bars."""
    ties(cell, name, x, y)
    left = x + TIE + SIDE_GAP
    right = left + ACTIVE
    strips = [left + 0.15 + k * PITCH for k in range(FINGERS + 1)]
    # The bypass's bars run onto the tie columns, since its sources and drains are vss.
    bar_left, bar_right = (x, x + SECTION_WIDTH) if sd_net == "vss" else (left, right)
    gate_bars, sd_bars = [], []
    count = 0

    def sd_bar(y1):
        rect(cell, sd_net, "Metal1", bar_left, y1, bar_right, y1 + BAR)
        stack(cell, sd_net, "Metal1", "Metal3", left, y1, right, y1 + BAR)
        sd_bars.append((y1, y1 + BAR))

    for j in range(ARRAYS):
        base = y + TIE + j * (ARRAY + TIE)
        sd_bar(base + BAR_GAP)
        for p in range(PAIRS):
            low = base + BAR_GAP + BAR + STRIP + p * PAIR
            high = low + FINGER_WIDTH + GATE_GAP
            for row_y in (low, high):
                count += 1
                drawing.device(cell, f"{name}_{count}", "nmos",
                               {"w": f"{FINGERS * FINGER_WIDTH:g}u", "l": f"{LENGTH:g}u", "ng": FINGERS}, left, row_y)

            # sources and drains to the bars under and over the pair
            for strip in strips:
                rect(cell, sd_net, "Metal1", strip - 0.15, low - STRIP, strip + 0.15, low)
                rect(cell, sd_net, "Metal1", strip - 0.15, high + FINGER_WIDTH, strip + 0.15, high + FINGER_WIDTH + STRIP)
            sd_bar(high + FINGER_WIDTH + STRIP)

            # gate strap shared by the pair
            strap_low, strap_high = low + FINGER_WIDTH, high
            middle = (strap_low + strap_high) / 2
            rect(cell, "supply", "GatPoly", left + 0.34, strap_low + 0.1, right - 0.34, strap_high - 0.1)
            drawing.via(cell, (left + right) / 2, middle, "GatPoly", "Metal1", int((ACTIVE - 1.0) / 0.34), 2)
            stack(cell, "supply", "Metal1", "Metal3", left, middle - 0.3, right, middle + 0.3)
            gate_bars.append((middle - 0.3, middle + 0.3))
    return gate_bars, sd_bars


def grid(cell, x, gate_bars, sd_bars, sd_net, supply_span, sd_span):
    """Fingers alternate supply and the section's other net, with Via3 where a finger crosses a bar of its net."""
    for k in range(GRID):
        centre = x + SECTION_WIDTH / 2 + (k - (GRID - 1) / 2) * GRID_PITCH
        x1, x2 = centre - GRID_WIDTH / 2, centre + GRID_WIDTH / 2
        net, bars, span = ("supply", gate_bars, supply_span) if k % 2 == 0 else (sd_net, sd_bars, sd_span)
        stack(cell, net, "Metal4", "TopMetal1", x1, span[0], x2, span[1])
        for y1, y2 in bars:
            stack(cell, net, "Metal3", "Metal4", x1, y1, x2, y2)


def draw(layout):
    cell = layout.create_cell("decoupling")
    section_top = SECTION_Y + SECTION_HEIGHT

    # bypass, straight across the supply
    gate_bars, sd_bars = section(cell, "xbypass", "vss", 0, SECTION_Y)
    grid(cell, 0, gate_bars, sd_bars, "vss", (SECTION_Y, HEIGHT), (0, section_top))

    # damped half
    gate_bars, sd_bars = section(cell, "xdamped", "damp", DAMPED_X, SECTION_Y)
    grid(cell, DAMPED_X, gate_bars, sd_bars, "damp", (SECTION_Y, HEIGHT), (DAMP_BAR[1], section_top))
    # The damped half's ties reach vss through the bypass's tie columns.
    for j in range(ARRAYS + 1):
        row_y = SECTION_Y + j * (ARRAY + TIE)
        rect(cell, "vss", "Metal1", SECTION_WIDTH - TIE, row_y, DAMPED_X + TIE, row_y + TIE)

    # damping resistor, damp on its upper head and vss on its lower
    resistor_x = DAMPED_X + SECTION_WIDTH / 2 - 20.0
    drawing.device(cell, "xdamp", "rppd", {"w": "40u", "l": "0.5u"}, resistor_x, RESISTOR_Y)
    rect(cell, "damp", "Metal1", resistor_x + 0.02, RESISTOR_Y + 0.63, resistor_x + 39.98, DAMP_BAR[1])
    stack(cell, "damp", "Metal1", "TopMetal1", resistor_x + 0.02, DAMP_BAR[0], resistor_x + 39.98, DAMP_BAR[1])
    rect(cell, "vss", "Metal1", resistor_x + 0.02, VSS_BAR[0], resistor_x + 39.98, RESISTOR_Y - 0.13)
    stack(cell, "vss", "Metal1", "TopMetal1", resistor_x + 0.02, VSS_BAR[0], resistor_x + 39.98, VSS_BAR[1])

    # ports
    drawing.pin(cell, "vss", "TopMetal1", 0, 0, WIDTH, BUS)
    drawing.pin(cell, "supply", "TopMetal1", 0, TOP_BUS_Y, WIDTH, HEIGHT)
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    print(drawing.write(draw(layout)))
