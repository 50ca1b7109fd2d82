import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import drawing  # noqa: E402
from drawing import cuts, device, pin, rect, stack, via  # noqa: E402

# rfnmos, 15 fingers of 10 um, in the cell's own coordinates
RF_MOS = {"model": "sg13_lv_nmos", "w": "150u", "l": "0.13u", "ng": 15, "rfmode": 1}
RF_MOS_SIZE = (12.28, 10.6)
STRIP_PITCH = 0.52
STRIPS = 16
FIRST_STRIP = 1.40
COLUMNS = [(1.25 + 2.04 * i, 2.84 + 2.04 * i) for i in range(5)]
DEVICE_SPAN = (1.2, 9.4)


def plate(instance, layer_name):
    """Box of one layer of a placed PCell in the block's um. The cmim top plate
    follows the grid of its TopVia1 array, so it may sit up to 0.6 um inside the MIM."""
    cell = instance.parent_cell
    master = cell.layout().cell(instance.cell_index)
    index = drawing.layer(cell.layout(), layer_name)
    return master.dbbox_per_layer(index).transformed(instance.dcplx_trans)


def rf_transistor(cell, name, x, y, gate, source, drain, outer, gate_left, gate_right):
    """Columns 0, 2 and 4 carry the net outer up to a Metal5 plate over the
    device; columns 1 and 3 are left to the caller."""
    device(cell, name, "rfnmos", RF_MOS, x, y)

    # gate ring doubled on metal2
    rect(cell, gate, "Metal2", x + 0.71, y + 0.71, x + 0.97, y + 9.89)
    rect(cell, gate, "Metal2", x + 11.31, y + 0.71, x + 11.57, y + 9.89)
    rect(cell, gate, "Metal2", x + 0.71, y + 0.71, x + 11.57, y + 1.01)
    rect(cell, gate, "Metal2", x + 0.71, y + 9.59, x + 11.57, y + 9.89)
    cuts(cell, "Via1", x + 0.69, y + 1.1, x + 1.0, y + 9.5)
    cuts(cell, "Via1", x + 11.28, y + 1.1, x + 11.59, y + 9.5)
    cuts(cell, "Via1", x + 1.3, y + 0.71, x + 11.0, y + 1.01)
    cuts(cell, "Via1", x + 1.3, y + 9.59, x + 11.0, y + 9.89)

    # gate straps over the guard ring
    low, high = DEVICE_SPAN
    rect(cell, gate, "Metal3", x + gate_left, y + low, x + 0.97, y + high)
    rect(cell, gate, "Metal3", x + 11.31, y + low, x + gate_right, y + high)
    cuts(cell, "Via2", x + 0.69, y + low, x + 1.0, y + high)
    cuts(cell, "Via2", x + 11.28, y + low, x + 11.59, y + high)

    # source and drain strips up to metal3
    for k in range(STRIPS):
        net = source if k % 2 == 0 else drain
        for i, (left, right) in enumerate(COLUMNS):
            if (i % 2 == 0) == (net == outer):
                via(cell, x + (left + right) / 2, y + FIRST_STRIP + k * STRIP_PITCH, "Metal2", "Metal3", 4, 1)

    # outer columns and their plate
    for left, right in COLUMNS[::2]:
        rect(cell, outer, "Metal3", x + left, y + low, x + right, y + high)
        cuts(cell, "Via3", x + left, y + low, x + right, y + high)
    left, right = COLUMNS[0][0], COLUMNS[-1][1]
    stack(cell, outer, "Metal4", "Metal5", x + left, y + low, x + right, y + high)


def draw(layout):
    cell = layout.create_cell("lna")
    width, height = RF_MOS_SIZE

    # placement
    m1_x, m1_y = 51.2, 2.8
    m2_x, m2_y = m1_x, m1_y + height + 0.6
    cex_x, cex_y, cex_side = 37.4, 2.5, 10.0
    cblk_x, cblk_y, cblk_side = 0.6, 20.0, 38.2
    ccas_x, ccas_y, ccas_side = 41.5, 27.0, 51.5
    cout_x, cout_y, cout_side = 67.0, 3.0, 21.6
    rbias_x, rbias_y = m1_x + 13.3, m1_y + 1.0
    # rdamp stands on the lna_out pin, so that its top head, on vdd_lna, clears the pin's TopMetal1.
    rdamp_x, rdamp_y, rdamp_length = 94.0, 8.5, 5.0
    right = 96.5
    top = ccas_y + ccas_side + 0.6
    low, high = DEVICE_SPAN

    # devices
    cblk = plate(device(cell, "xcblk", "cmim", {"w": "38.2u", "l": "38.2u"}, cblk_x, cblk_y), "TopMetal1")
    cex = plate(device(cell, "xcex", "cmim", {"w": "10u", "l": "10u"}, cex_x, cex_y), "TopMetal1")
    ccas = plate(device(cell, "xccas", "cmim", {"w": "51.5u", "l": "51.5u"}, ccas_x, ccas_y), "TopMetal1")
    cout = plate(device(cell, "xcout", "cmim", {"w": "21.6u", "l": "21.6u"}, cout_x, cout_y), "TopMetal1")
    device(cell, "xrbias", "rhigh", {"w": "0.5u", "l": "8u"}, rbias_x, rbias_y)
    device(cell, "xrdamp", "rppd", {"w": "2u", "l": f"{rdamp_length:g}u"}, rdamp_x, rdamp_y)
    rf_transistor(cell, "xm1", m1_x, m1_y, "gate", "ls", "mid", "ls", -2.6, 13.9)
    rf_transistor(cell, "xm2", m2_x, m2_y, "vdd_lna", "mid", "lna_out", "lna_out", -2.6, 12.6)

    # mid between the two devices
    for left, right_edge in COLUMNS[1::2]:
        rect(cell, "mid", "Metal3", m1_x + left, m1_y + low, m1_x + right_edge, m2_y + high)

    # gate from the dc block and cex to xm1 and xrbias
    stack(cell, "gate", "Metal3", "TopMetal1", m1_x - 2.6, m1_y + 4.8, m1_x + 0.4, m1_y + high)
    rect(cell, "gate", "TopMetal1", cex.right - 1.5, m1_y + 4.8, m1_x + 0.4, cex.top)
    rect(cell, "gate", "TopMetal1", cblk.right - 8.0, cex.top - 4.5, cex.right - 1.5, cblk.bottom + 1.5)
    stack(cell, "gate", "Metal1", "Metal3", rbias_x + 0.02, rbias_y + 8.15, rbias_x + 0.48, rbias_y + 8.7)

    # ls from xm1 to cex and the pin
    rect(cell, "ls", "Metal5", cex_x + cex_side - 0.5, m1_y + low, m1_x + COLUMNS[0][0] + 0.5, m1_y + 4.2)
    pin(cell, "ls", "Metal5", cex_x, 0.0, cex_x + cex_side, cex_y - 0.5)

    # rf_in on the dc block's bottom plate
    pin(cell, "rf_in", "Metal5", 0.0, cblk_y + 9.0, 2.0, cblk_y + 29.0)

    # vb_lna down to the mirrors
    stack(cell, "vb_lna", "Metal1", "Metal3", rbias_x + 0.02, rbias_y - 0.7, rbias_x + 0.48, rbias_y - 0.15)
    rect(cell, "vb_lna", "Metal3", rbias_x - 0.25, 1.0, rbias_x + 0.75, rbias_y - 0.15)
    pin(cell, "vb_lna", "Metal3", rbias_x - 0.25, 0.0, rbias_x + 0.75, 1.0)

    # cascode gate to ccas
    stack(cell, "vdd_lna", "Metal3", "TopMetal1", m2_x - 2.6, m2_y + 4.5, m2_x + 0.4, m2_y + high)
    rect(cell, "vdd_lna", "TopMetal1", m2_x - 2.6, m2_y + 4.5, m2_x + 0.4, ccas.bottom + 1.5)
    pin(cell, "vdd_lna", "TopMetal1", ccas_x + 18.0, ccas.top - 1.0, ccas_x + 38.0, top)

    # lna_out through cout to rdamp and the pin
    stack(cell, "lna_out", "Metal5", "TopMetal1", m2_x + 2.6, m2_y + low, m2_x + COLUMNS[-1][1], m2_y + high)
    rect(cell, "lna_out", "TopMetal1", m2_x + 8.0, m2_y + low, cout.left + 1.5, m2_y + high)
    rect(cell, "lna_out", "TopMetal1", cout.right - 1.5, cout_y + 0.5, right, cout_y + 8.5)
    stack(cell, "lna_out", "Metal5", "TopMetal1", rdamp_x - 2.0, cout_y + 0.5, right, cout_y + 8.5)
    stack(cell, "lna_out", "Metal1", "Metal5", rdamp_x + 0.02, rdamp_y - 0.8, rdamp_x + 1.98, rdamp_y - 0.13)
    pin(cell, "lna_out", "Metal5", rdamp_x - 2.0, cout_y + 0.5, right, cout_y + 8.5)

    # rdamp to vdd_lna
    head = rdamp_y + rdamp_length + 0.13
    stack(cell, "vdd_lna", "Metal1", "TopMetal1", rdamp_x, head, rdamp_x + 2.0, head + 1.87)
    rect(cell, "vdd_lna", "TopMetal1", rdamp_x, head, rdamp_x + 2.0, ccas.bottom + 2.0)
    rect(cell, "vdd_lna", "TopMetal1", ccas.right - 2.0, ccas.bottom, rdamp_x + 2.0, ccas.bottom + 2.0)

    # vss: guard rings, the plates of ccas and cout, and the pins
    rect(cell, "vss", "Metal5", ccas_x + ccas_side, ccas_y + 8.0, right, ccas_y + 43.0)
    stack(cell, "vss", "Metal3", "Metal5", ccas_x + ccas_side + 0.6, ccas_y + 8.0, right, ccas_y + 43.0)
    pin(cell, "vss", "Metal3", ccas_x + ccas_side + 0.6, ccas_y + 8.0, right, ccas_y + 43.0)
    rect(cell, "vss", "Metal1", m1_x + 0.03, 0.4, m1_x + width - 0.03, m1_y + 0.35)
    stack(cell, "vss", "Metal1", "Metal2", m1_x + 0.5, 0.5, m1_x + width - 0.5, 2.3)
    cuts(cell, "Via2", m1_x + 0.5, 0.5, m1_x + width - 0.5, 2.3)
    pin(cell, "vss", "Metal3", m1_x - 1.5, 0.0, rbias_x - 0.8, 2.4)
    rect(cell, "vss", "Metal1", m1_x + 0.03, m1_y + height - 0.35, m1_x + width - 0.03, m2_y + 0.35)
    rect(cell, "vss", "Metal1", m2_x + 0.03, m2_y + height - 0.35, m2_x + width - 0.03, m2_y + height + 1.4)
    stack(cell, "vss", "Metal1", "Metal5", m2_x + 0.5, m2_y + height - 0.2, m2_x + width - 0.5, m2_y + height + 1.4)
    rect(cell, "vss", "Metal5", m2_x + 0.5, m2_y + height + 0.3, m2_x + width - 0.5, ccas_y)
    rect(cell, "vss", "Metal5", cout_x, cout_y + cout_side, cout_x + cout_side, ccas_y)
    return cell


if __name__ == "__main__":
    layout = drawing.new_layout()
    print(drawing.write(draw(layout)))
