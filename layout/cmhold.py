import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402
from drawing import rect, square, um  # noqa: E402
from mirrors import PAD, STRIP, Mos, stack  # noqa: E402

TOP = 18.4
BASE = 2.4
PTAP_X, PTAP_Y = (4.2, 12.0), 0.5
NTAP_X, NTAP_Y = (16.0, 59.9), 0.4
WELL = (15.6, 0.1, 60.3, 13.2)

# columns
SENSE_X = {"mix_p": 0.6, "mix_n": 2.0}
SENSE_BOTTOM, SENSE_LENGTH = 2.6, 15.0
PAIR_X = (4.6, 6.4)
TAIL_X = 8.6
SINK_X = 10.4
REF_X = (12.4, 13.8)
REF_LENGTH = 12.0
LOAD_X = 16.8
BLEED_X = 20.6
BLEED_LENGTH, BLEED_FINGERS = 0.26, 60
VSS_X = 5.0
VB_GM_X = 9.9
CM_SENSE_X = 1.55

# rows of the error amplifier's wires
MIRROR_Y = 3.4
BLEED_GATE_Y = 4.4
BRANCH_Y = {"mix_p": 17.88, "mix_n": 16.7}

# bleed straps and risers
# The mix_n strap lies as far below the mix_p strap as the mix_n line lies
# below the mix_p line in the gilbert cell, so that both drains reach their
# lines over one length.
BAND = {"mix_n": (5.6, 7.4), "mix_p": (7.8, 9.6)}
RISER_WIDTH = 2.4
RISER_PITCH = 3.4


def padded_stack(cell, net, x, y, bottom, top):
    """The kit's via stack with a 0.5 um pad on each metal from bottom to top."""
    drawing.via(cell, x, y, bottom, top)
    metals = drawing.METALS
    for metal in metals[metals.index(bottom):metals.index(top) + 1]:
        square(cell, net, metal, x, y)


def bleed_center():
    pitch = BLEED_LENGTH + 0.38
    return BLEED_X + (BLEED_FINGERS * pitch + 0.3) / 2


def risers():
    center = bleed_center()
    return {"mix_p": center - RISER_PITCH / 2, "mix_n": center + RISER_PITCH / 2}


def load_drain_x(k):
    return LOAD_X + 0.15 + k * 0.88


def probes():
    """Centres of the Metal3 spots of the nets that a bench probes."""
    return {"cm_sense": (CM_SENSE_X, 4.6), "cm_ref": (10.0, BASE + 4.35), "bleed_gate": (load_drain_x(2), 10.5)}


def draw(layout):
    cell = layout.create_cell("cmhold")

    # substrate ties and the vss column
    ground_y = PTAP_Y + 0.4
    drawing.device(cell, "xtie", "ptap1", {"w": um(PTAP_X[1] - PTAP_X[0]), "l": "0.8u"}, PTAP_X[0], PTAP_Y)
    padded_stack(cell, "vss", VSS_X, ground_y, "Metal1", "Metal5")
    rect(cell, "vss", "Metal5", VSS_X - 0.5, ground_y - 0.25, VSS_X + 0.5, TOP)
    drawing.pin(cell, "vss", "Metal5", VSS_X - 0.5, TOP - 1.0, VSS_X + 0.5, TOP)

    # sense
    for net, x in SENSE_X.items():
        drawing.device(cell, f"xrsense_{net[-1]}", "rhigh", {"w": "0.5u", "l": um(SENSE_LENGTH)}, x, SENSE_BOTTOM)
    low = SENSE_BOTTOM - 0.28
    rect(cell, "cm_sense", "Metal1", SENSE_X["mix_p"] + 0.02, low - 0.13, SENSE_X["mix_n"] + 0.48, low + 0.13)
    drawing.via(cell, CM_SENSE_X, low, "Metal1", "Metal2")

    # error amplifier pair, sources facing
    sense = Mos(cell, "xmea_sense", "nmos", 4, 0.26, 1, PAIR_X[0], BASE)
    ref = Mos(cell, "xmea_ref", "nmos", 4, 0.26, 1, PAIR_X[1], BASE)
    sense_gate = sense.gate(cell, "cm_sense", "top")
    ref_gate = ref.gate(cell, "cm_ref", "top")

    # tail and reference sink
    tail = Mos(cell, "xmea_tail", "nmos", 8, 0.13, 1, TAIL_X, BASE)
    sink = Mos(cell, "xmref_sink", "nmos", 6, 0.13, 1, SINK_X, BASE)
    tail.strip(cell, "vss", 1, ground_y)
    sink.strip(cell, "vss", 0, ground_y)
    for device, k in ((sense, 1), (ref, 0), (tail, 0)):
        _, tail_y = device.pad(cell, "ea_tail", k, "bottom")
    rect(cell, "ea_tail", "Metal2", sense.strips[1] - PAD / 2, tail_y - PAD / 2, tail.strips[0] + PAD / 2,
         tail_y + PAD / 2)

    # vb_gm from the pin to both gates
    tail_gate = tail.gate(cell, "vb_gm", "top")
    sink_gate = sink.gate(cell, "vb_gm", "top")
    for device, gate_y in ((tail, tail_gate), (sink, sink_gate)):
        drawing.via(cell, device.gates[0], gate_y, "Metal1", "Metal2")
        rect(cell, "vb_gm", "Metal2", min(device.gates[0], VB_GM_X) - 0.145, gate_y - 0.145,
             max(device.gates[0], VB_GM_X) + 0.145, gate_y + 0.145)
    rect(cell, "vb_gm", "Metal2", VB_GM_X - 0.25, sink_gate - 0.145, VB_GM_X + 0.25, TOP)
    drawing.pin(cell, "vb_gm", "Metal2", VB_GM_X - 0.25, TOP - 1.0, VB_GM_X + 0.25, TOP)

    # cm_sense to its gate
    rect(cell, "cm_sense", "Metal2", CM_SENSE_X - 0.145, low, CM_SENSE_X + 0.145, sense_gate + 0.145)
    rect(cell, "cm_sense", "Metal2", CM_SENSE_X - 0.145, sense_gate - 0.145, sense.gates[0] + 0.145,
         sense_gate + 0.145)
    drawing.via(cell, sense.gates[0], sense_gate, "Metal1", "Metal2")

    # reference, two units in series
    for index, x in enumerate(REF_X, 1):
        drawing.device(cell, f"xrref_{index}", "rppd", {"w": "0.5u", "l": um(REF_LENGTH)}, x, SENSE_BOTTOM)
    high = SENSE_BOTTOM + REF_LENGTH + 0.28
    rect(cell, "ref_middle", "Metal1", REF_X[0] + 0.02, high - 0.15, REF_X[1] + 0.48, high + 0.15)
    ref_low = SENSE_BOTTOM - 0.28
    cm_ref_x, supply_x = REF_X[0] + 0.25, REF_X[1] + 0.25

    # cm_ref from the sink and the reference to its gate
    _, sink_y = sink.pad(cell, "cm_ref", 1, "bottom")
    stack(cell, "cm_ref", cm_ref_x, ref_low)
    rect(cell, "cm_ref", "Metal2", sink.strips[1] - PAD / 2, sink_y - PAD / 2, cm_ref_x, sink_y + PAD / 2)
    stack(cell, "cm_ref", ref.gates[0], ref_gate)
    rect(cell, "cm_ref", "Metal3", ref.gates[0] - 0.2, ref_gate - 0.2, cm_ref_x + 0.2, ref_gate + 0.2)
    rect(cell, "cm_ref", "Metal3", cm_ref_x - 0.2, ref_low, cm_ref_x + 0.2, ref_gate + 0.2)

    # supply rail on the well ties
    x1, x2 = NTAP_X
    rail_y = NTAP_Y + 0.5
    drawing.device(cell, "xtie_well", "ntap1", {"w": um(x2 - x1), "l": "1u"}, x1, NTAP_Y)
    rect(cell, "vdd_mix", "NWell", *WELL)
    for metal in ("Metal2", "Metal3"):
        rect(cell, "vdd_mix", metal, x1, NTAP_Y, x2, NTAP_Y + 1.0)
    for name in ("Via1", "Via2"):
        drawing.cuts(cell, name, x1 + 0.3, NTAP_Y + 0.1, x2 - 0.3, NTAP_Y + 0.9)
    drawing.via(cell, supply_x, ref_low, "Metal1", "Metal2")
    rect(cell, "vdd_mix", "Metal2", supply_x - 0.15, rail_y - 0.3, supply_x + 0.15, ref_low + 0.1)
    rect(cell, "vdd_mix", "Metal2", supply_x - 0.15, rail_y - 0.3, x1 + 0.5, rail_y + 0.3)

    # error amplifier loads, sharing their source
    load = Mos(cell, "xmea_load", "pmos", 12, 0.5, 2, LOAD_X, BASE)
    load.strip(cell, "vdd_mix", 1, rail_y)
    load.strip(cell, "ea_mirror", 0, load.top + 0.5)
    load.gate(cell, "ea_mirror", "top", x1=load.strips[0] - STRIP / 2)

    # ea_mirror and bleed_gate across to the loads
    for net, y_wire, left, right in (("ea_mirror", MIRROR_Y, sense.strips[0], load.strips[0]),
                                     ("bleed_gate", BLEED_GATE_Y, ref.strips[1], load.strips[2])):
        for x in (left, right):
            drawing.via(cell, x, y_wire, "Metal1", "Metal2")
        rect(cell, net, "Metal2", left - 0.145, y_wire - 0.145, right + 0.145, y_wire + 0.145)

    # bleeds
    # One row of 60 fingers, A B B A from end to end, so that both devices
    # share one centroid. Both ends of the row are mix_p drain strips.
    bleed = Mos(cell, "xmbleed", "pmos", 10 * BLEED_FINGERS, BLEED_LENGTH, BLEED_FINGERS, BLEED_X, BASE)
    for k, x in enumerate(bleed.strips):
        if k % 2:
            bleed.strip(cell, "vdd_mix", k, rail_y)
            continue
        net = "mix_p" if k % 4 == 0 else "mix_n"
        band = BAND[net]
        rect(cell, net, "Metal1", x - 0.11, band[0], x + 0.11, band[1])
        drawing.cuts(cell, "Via1", x - 0.11, band[0], x + 0.11, band[1])
    for net, first in (("mix_p", 0), ("mix_n", 2)):
        band = BAND[net]
        rect(cell, net, "Metal2", bleed.strips[first] - 0.2, band[0], bleed.strips[-1 - first] + 0.2, band[1])
    gate_y = bleed.gate(cell, "bleed_gate", "top", x1=load.strips[2] - 0.15)
    drawing.via(cell, load.strips[2], gate_y, "Metal1", "Metal2")
    rect(cell, "bleed_gate", "Metal2", load.strips[2] - 0.145, BLEED_GATE_Y, load.strips[2] + 0.145, gate_y)

    # risers to the mix lanes
    for net, x in risers().items():
        x1, x2 = x - RISER_WIDTH / 2, x + RISER_WIDTH / 2
        rect(cell, net, "Metal3", x1, BAND[net][0], x2, TOP)
        drawing.cuts(cell, "Via2", x1, BAND[net][0], x2, BAND[net][1])
        drawing.pin(cell, net, "Metal3", x1, TOP - 1.0, x2, TOP)

    # supply pin in the middle of the rail
    center = bleed_center()
    x1, x2, y1, y2 = center - 1.5, center + 1.5, NTAP_Y, NTAP_Y + 2.7
    rect(cell, "vdd_mix", "Metal3", x1, y1, x2, y2)
    rect(cell, "vdd_mix", "Metal4", x1, y1, x2, y2)
    drawing.cuts(cell, "Via3", x1, y1, x2, y2)
    drawing.cuts(cell, "Via4", x1, y1, x2, y2)
    drawing.pin(cell, "vdd_mix", "Metal5", x1, y1, x2, y2)

    # sense branches from the risers
    # mix_n drops to a lower Metal4 row, under the mix_p branch.
    for net, x in SENSE_X.items():
        head = SENSE_BOTTOM + SENSE_LENGTH + 0.28
        top = "Metal4" if net == "mix_p" else "Metal3"
        padded_stack(cell, net, x + 0.25, head, "Metal1", top)
        row = BRANCH_Y[net]
        if net == "mix_n":
            rect(cell, net, "Metal3", x, row - 0.25, x + 0.5, head + 0.25)
            drawing.via(cell, x + 0.25, row, "Metal3", "Metal4")
        riser = risers()[net]
        rect(cell, net, "Metal4", x, row - 0.25, riser + RISER_WIDTH / 2, row + 0.25)
        drawing.cuts(cell, "Via3", riser - RISER_WIDTH / 2, row - 0.25, riser + RISER_WIDTH / 2, row + 0.25)

    # probe spots
    for net, (x, y) in probes().items():
        if net != "cm_ref":
            drawing.via(cell, x, y, "Metal2", "Metal3")
        square(cell, net, "Metal3", x, y, 0.5)
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    cell = draw(layout)
    print(drawing.write(cell))
    for net, found in sorted(drawing.pins(cell).items()):
        for metal, box in found:
            print(f"pin {net}: {metal} {box}")
