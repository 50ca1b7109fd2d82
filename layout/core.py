import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import cmhold  # noqa: E402
import drawing  # noqa: E402
import gilbert  # noqa: E402
import lna  # noqa: E402
import mirrors  # noqa: E402
from drawing import pya, rect, via, wire  # noqa: E402

# The mirrors sit under the junction of the other two blocks, with each
# replica right under the devices it copies. The common-mode hold sits under
# xcif_n, with its risers under the gilbert cell's mix lanes.
PLACES = {"lna": (0.0, 28.0), "gilbert": (104.5, 28.0), "mirrors": (51.2, 0.0), "cmhold": (224.9, 0.6)}

# gap between the mirrors and the blocks above
GAP = (25.0, 28.0)


def placed(core, block):
    """Places a block cell and returns its pins in core coordinates."""
    x, y = PLACES[block.name]
    core.insert(pya.DCellInstArray(block.cell_index(), pya.DTrans(x, y)))
    return {net: [(metal, box.moved(pya.DVector(x, y))) for metal, box in found]
            for net, found in drawing.pins(block).items()}


def only(pins, net):
    if len(pins[net]) != 1:
        raise ValueError(f"expected one {net} pin, found {len(pins[net])}")
    return pins[net][0]


def lowest(pins, net):
    return min(pins[net], key=lambda found: found[1].bottom)


def rightmost(pins, net):
    return max(pins[net], key=lambda found: found[1].right)


def port(core, net, metal, box):
    """A port of the core, labelled in the top cell on a shape of its own."""
    drawing.pin(core, net, metal, box.left, box.bottom, box.right, box.top)


def draw(layout):
    core = layout.create_cell("core")
    lna_pins = placed(core, lna.draw(layout))
    gilbert_pins = placed(core, gilbert.draw(layout))
    mirror_pins = placed(core, mirrors.draw(layout))
    hold_pins = placed(core, cmhold.draw(layout))

    # ports on the block edges
    for net, pins in [("rf_in", lna_pins), ("vdd_lna", lna_pins), ("lo_p", gilbert_pins), ("lo_n", gilbert_pins),
                      ("iref_lna", mirror_pins), ("iref_mix", mirror_pins)]:
        port(core, net, *only(pins, net))
    for net in ("mix_p", "mix_n"):
        port(core, net, *rightmost(gilbert_pins, net))
    port(core, "vss", *lowest(mirror_pins, "vss"))

    # ls, down to the core edge on TopMetal1
    _, ls = only(lna_pins, "ls")
    rect(core, "ls", "Metal5", ls.left, 6.0, ls.right, ls.top)
    via(core, ls.center().x, 9.0, "Metal5", "TopMetal1", 8, 4)
    port(core, "ls", "TopMetal1", pya.DBox(ls.left, 0.0, ls.right, 12.0))

    # lna_out, in the channel between the lna and the gilbert cell
    _, start = only(lna_pins, "lna_out")
    _, end = only(gilbert_pins, "lna_out")
    channel = (start.right + end.left) / 2
    wire(core, "lna_out", "Metal5", [(start.center().x, start.center().y), (channel, start.center().y),
                                     (channel, end.center().y), (end.center().x, end.center().y)], 4.0)
    drawing.label(core, "lna_out", "Metal5", channel, (start.center().y + end.center().y) / 2)

    # bias lines across the gap
    for net in ("vb_lna", "vb_gm"):
        _, above = only(lna_pins if net == "vb_lna" else gilbert_pins, net)
        _, below = only(mirror_pins, net)
        rect(core, net, "Metal3", min(above.left, below.left), below.top - 0.6, max(above.right, below.right),
             above.bottom + 0.4)

    # lo_cm jogs right under the gilbert cell
    _, above = only(gilbert_pins, "lo_cm")
    _, below = only(mirror_pins, "lo_cm")
    jog = GAP[0] + 1.6
    wire(core, "lo_cm", "Metal3", [(below.center().x, below.top - 0.3), (below.center().x, jog),
                                   (above.center().x, jog), (above.center().x, above.bottom + 0.3)], 0.5)
    drawing.label(core, "lo_cm", "Metal3", (below.center().x + above.center().x) / 2, jog)

    # vss bus on Metal4 in the gap, dropped onto the pins on Metal3
    _, lna_vss = lowest(lna_pins, "vss")
    _, gilbert_vss = lowest(gilbert_pins, "vss")
    bus = (GAP[0] + 0.5, GAP[1] - 0.5)
    rect(core, "vss", "Metal4", lna_vss.left, bus[0], gilbert_vss.left + 22.0, bus[1])
    for left, right in ((lna_vss.left + 0.3, lna_vss.right - 0.7), (gilbert_vss.left + 0.8, gilbert_vss.left + 22.0)):
        rect(core, "vss", "Metal3", left, bus[0], right, GAP[1] + 0.4)
        drawing.cuts(core, "Via3", left, bus[0], right, bus[1])
    _, mirror_vss = max(mirror_pins["vss"], key=lambda found: found[1].top)
    rect(core, "vss", "Metal3", mirror_vss.left, mirror_vss.bottom, mirror_vss.right, GAP[1] + 0.4)

    # vdd_mix from the top of the gilbert cell round its right side
    _, supply = only(gilbert_pins, "vdd_mix")
    _, feed = only(mirror_pins, "vdd_mix")
    outside = core.dbbox().right + 4.0
    via(core, supply.center().x, supply.center().y, "Metal5", "TopMetal2", 4, 4)
    via(core, feed.center().x, feed.center().y, "Metal3", "TopMetal2", 2, 2)
    wire(core, "vdd_mix", "TopMetal2", [(supply.center().x, supply.center().y), (outside, supply.center().y),
                                        (outside, feed.center().y), (feed.center().x, feed.center().y)], 2.0)
    drawing.label(core, "vdd_mix", "TopMetal2", outside, (supply.center().y + feed.center().y) / 2)

    # vdd_mix dropped from that run onto the middle of the hold's rail
    _, rail = only(hold_pins, "vdd_mix")
    via(core, rail.center().x, rail.center().y, "Metal5", "TopMetal2", 4, 4)
    wire(core, "vdd_mix", "TopMetal2", [(rail.center().x, rail.center().y), (rail.center().x, feed.center().y)], 2.0)

    # mix lanes straight down to the hold's risers
    for net in ("mix_p", "mix_n"):
        _, lane = lowest(gilbert_pins, net)
        _, riser = only(hold_pins, net)
        if abs(lane.left - riser.left) > 1e-6 or abs(lane.right - riser.right) > 1e-6:
            raise ValueError(f"the {net} lane and riser do not line up")
        rect(core, net, "Metal3", lane.left, riser.top - 0.5, lane.right, lane.bottom + 0.5)

    # vb_gm from the gap to the hold, on Metal2 under the lo_cm jog
    _, above = only(gilbert_pins, "vb_gm")
    _, hold = only(hold_pins, "vb_gm")
    row = GAP[1] - 1.0
    drawing.cuts(core, "Via2", above.left + 0.2, row - 0.25, above.right - 0.2, row + 0.25)
    wire(core, "vb_gm", "Metal2", [(above.center().x, row), (hold.center().x, row),
                                   (hold.center().x, hold.top - 0.5)], 0.5)

    # the hold's vss up into the bottom plate of xcref, which sits on the gilbert cell's spine
    _, ground = only(hold_pins, "vss")
    rect(core, "vss", "Metal5", ground.left, ground.top - 0.5, ground.right, GAP[1] + 1.4)

    # probed inner nets
    for block, spots in (("gilbert", gilbert.probes()), ("cmhold", cmhold.probes())):
        x, y = PLACES[block]
        for net, spot in spots.items():
            drawing.pin(core, f"x{block}_{net}", "Metal3", x + spot[0] - 0.4, y + spot[1] - 0.4,
                        x + spot[0] + 0.4, y + spot[1] + 0.4)
    return core


if __name__ == "__main__":
    layout = drawing.new_layout()
    print(drawing.write(draw(layout)))
