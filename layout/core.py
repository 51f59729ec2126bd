import os
import sys

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # registers SG13_dev

POLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
TOP_VIA1, TOP_METAL1, TOP_VIA2, TOP_METAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(layer[0], LABEL)).insert(pya.Text(text, x, y))


def vias(cell, layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns, rows = max(1, (x2 - x1 + space) // pitch), max(1, (y2 - y1 + space) // pitch)
    left = (x1 + x2 - columns * pitch + space) // 10 * 5
    bottom = (y1 + y2 - rows * pitch + space) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def place(cell, device, x, y):
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(x, y)))


def point_symmetric(top, center_x, center_y, draw_half):
    # one half is drawn and then turned about the centre, so the two sides get the same wiring
    half = top.layout().create_cell(top.name + "_half")
    draw_half(half)
    for turn in (pya.Trans(), pya.Trans(pya.Trans.R180, 2 * center_x, 2 * center_y)):
        top.insert(pya.CellInstArray(half.cell_index(), turn)).flatten(1)
    top.layout().delete_cell(half.cell_index())


# ota_pair

UNIT_WIDTH, DUMMY_WIDTH, FINGER_PITCH = 15980, 1280, 980
UNIT_GAP, ROW_GAP, BUS_HALF = 1400, 4000, 300
DRAIN_BUS = {"A": 3000, "B": 7000}
GATE_BUS = {"A": 12600, "B": 11600}
DRAIN_VERTICAL, GATE_VERTICAL = -3000, -5000


def ota_pair(layout):
    top = layout.create_cell("ota_pair")
    unit = layout.create_cell("pmosHV", "SG13_dev", {"w": "160u", "l": "0.6u", "ng": "16"})
    dummy = layout.create_cell("pmosHV", "SG13_dev", {"w": "10u", "l": "0.6u", "ng": "1"})

    starts = [0]
    for width in [DUMMY_WIDTH] + 4 * [UNIT_WIDTH]:
        starts.append(starts[-1] + width + UNIT_GAP)
    row_end = starts[-1] + DUMMY_WIDTH
    center_x, center_y = row_end // 2, -ROW_GAP // 2

    # row one is A B B A between dummies, and its turned copy below is row two, B A A B
    def upper_row(half):
        for x in (starts[0], starts[5]):
            place(half, dummy, x, 0)
            draw_dummy(half, x)
        for x, side in zip(starts[1:5], "ABBA"):
            place(half, unit, x, 0)
            draw_unit(half, x, side)

        # side A buses run out to the left verticals, side B buses to the right ones
        for bus, vertical in ((DRAIN_BUS, DRAIN_VERTICAL), (GATE_BUS, GATE_VERTICAL)):
            box(half, METAL2, vertical - 300, bus["A"] - BUS_HALF, row_end, bus["A"] + BUS_HALF)
            box(half, METAL2, 0, bus["B"] - BUS_HALF, row_end - vertical + 300, bus["B"] + BUS_HALF)

            lower = 2 * center_y - bus["B"]
            box(half, METAL3, vertical - 300, lower - BUS_HALF, vertical + 300, bus["A"] + BUS_HALF)
            for y in (lower, bus["A"]):
                vias(half, VIA2, vertical - 250, y - 250, vertical + 250, y + 250, 190, 220)

    point_symmetric(top, center_x, center_y, upper_row)

    # tail strip and well tie between the rows
    box(top, METAL1, 0, -600, row_end, 2 * center_y + 600)
    tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{(row_end - 2000) / 1000:g}u", "l": "1u"})
    place(top, tie, 1000, center_y - 500)

    bottom, ceiling = 2 * center_y - 11100, 11100
    box(top, NWELL, -620, bottom, row_end + 620, ceiling)
    box(top, THICK_OXIDE, -620, bottom, row_end + 620, ceiling)

    label(top, METAL3, "VIP", GATE_VERTICAL, center_y + 6000)
    label(top, METAL3, "DP", DRAIN_VERTICAL, center_y - 4000)
    label(top, METAL3, "VIN", row_end - GATE_VERTICAL, center_y - 6000)
    label(top, METAL3, "DN", row_end - DRAIN_VERTICAL, center_y + 4000)
    label(top, METAL1, "TAIL", center_x, center_y)
    return top


def draw_unit(cell, x, side):
    # even strips are sources, down to the tail strip, and odd strips drains, up to their bus
    for strip in range(17):
        middle = x + 150 + strip * FINGER_PITCH
        if strip % 2 == 0:
            box(cell, METAL1, middle - 80, -600, middle + 80, 0)
        else:
            y = DRAIN_BUS[side]
            box(cell, METAL1, middle - 105, y - 145, middle + 105, y + 145)
            box(cell, VIA1, middle - 95, y - 95, middle + 95, y + 95)

    # gate strap over the finger ends
    box(cell, POLY, x + 340, 10180, x + UNIT_WIDTH - 340, 10900)
    box(cell, METAL1, x + 340, 10390, x + UNIT_WIDTH - 340, 10690)
    for finger in range(16):
        middle = x + 640 + finger * FINGER_PITCH
        box(cell, CONT, middle - 80, 10460, middle + 80, 10620)

    middle, y = x + UNIT_WIDTH // 2, GATE_BUS[side]
    box(cell, METAL1, middle - 150, 10690, middle + 150, y + 145)
    box(cell, VIA1, middle - 95, y - 95, middle + 95, y + 95)


def draw_dummy(cell, x):
    for strip in range(2):
        middle = x + 150 + strip * FINGER_PITCH
        box(cell, METAL1, middle - 80, -600, middle + 80, 0)

    # gate down to the tail strip
    box(cell, POLY, x + 490, -1070, x + 790, -180)
    box(cell, CONT, x + 560, -1000, x + 720, -840)


# cfb_array

PLATE_MARGIN = 600
PLATE = 12855 + 2 * PLATE_MARGIN
HALF_PLATE = PLATE // 10 * 5
COLUMN_GAPS = [3000, 3000, 7000, 3000, 3000]
ROW_GAPS = [6000, 3000, 6000]
LINK_HALF = 1500

# the output tracks leave the array under these ring links, which join on TopMetal1 alone
OPEN_LINKS = [{(0, 2), (0, 3)}, {(5, 0), (5, 1)}]


def cfb_array(layout):
    top = layout.create_cell("cfb_array")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "12.855u", "l": "12.855u"})

    lefts, bottoms = [0], [0]
    for gap in COLUMN_GAPS:
        lefts.append(lefts[-1] + PLATE + gap)
    for gap in ROW_GAPS:
        bottoms.append(bottoms[-1] + PLATE + gap)
    width, height = lefts[-1] + PLATE, bottoms[-1] + PLATE
    center_x, center_y = width // 2, height // 2

    def middle(column, row):
        return lefts[column] + HALF_PLATE, bottoms[row] + HALF_PLATE

    # rows from the bottom are dummies, N P P N, P N N P, dummies, as the wiring below joins them
    for row in range(4):
        for column in range(6):
            place(top, unit, lefts[column] + PLATE_MARGIN, bottoms[row] + PLATE_MARGIN)

    # the electrode and output tracks lie side by side, not stacked, to keep wiring off C_FB
    gap_bottom = bottoms[2] + PLATE
    electrode_y, output_y = gap_bottom + 2200, gap_bottom + 4500
    row_y = middle(2, 1)[1]
    electrode_bridge_y, output_bridge_y = row_y + 3500, row_y - 3500

    def p_side(half):
        # tracks over the upper core row, fed from its outer units
        a_x, b_x = middle(1, 2)[0], middle(4, 2)[0]
        box(half, TOP_METAL1, a_x - 1000, electrode_y - 1000, b_x + 1000, electrode_y + 1000)
        box(half, METAL5, -1000, output_y - 500, b_x + 1000, output_y + 500)
        for x in (a_x, b_x):
            box(half, TOP_METAL1, x - 1000, gap_bottom - PLATE_MARGIN - 1000, x + 1000, electrode_y)
            box(half, METAL5, x - 1000, gap_bottom - 1000, x + 1000, output_y)

        # bridges between the inner units of the lower core row
        c_right, d_left = lefts[2] + PLATE, lefts[3]
        y = electrode_bridge_y
        box(half, TOP_METAL1, c_right - PLATE_MARGIN - 1000, y - LINK_HALF, d_left + PLATE_MARGIN + 1000, y + LINK_HALF)
        y = output_bridge_y
        box(half, METAL5, c_right - 1000, y - LINK_HALF, d_left + 1000, y + LINK_HALF)

        # verticals from bridges to tracks, over and under the N side's bridges, apart from each other
        x = center_x - 2000
        box(half, TOP_METAL2, x - 1000, electrode_bridge_y - 1000, x + 1000, electrode_y + 1000)
        for y in (electrode_bridge_y, electrode_y):
            box(half, TOP_VIA2, x - 450, y - 450, x + 450, y + 450)
        x = center_x - 650
        box(half, METAL4, x - 350, output_bridge_y - 1000, x + 350, output_y + 500)
        for y, reach in ((output_bridge_y, 600), (output_y, 400)):
            vias(half, VIA4, x - 250, y - reach, x + 250, y + reach, 190, 220)

        # dummy ring, both plates on VSS: the top row and the right column here
        ring = [(column, 3) for column in range(6)] + [(5, row) for row in range(2, -1, -1)]
        for first, second in zip(ring, ring[1:]):
            link(half, middle(*first), middle(*second), {first, second} not in OPEN_LINKS)

        # substrate tie under the middle link of the dummy row
        substrate_tie(half, center_x, middle(0, 3)[1])

    point_symmetric(top, center_x, center_y, p_side)

    label(top, TOP_METAL1, "SP", center_x, electrode_y)
    label(top, METAL5, "OUTP", -500, output_y)
    label(top, TOP_METAL1, "SN", center_x, 2 * center_y - electrode_y)
    label(top, METAL5, "OUTN", width + 500, 2 * center_y - output_y)
    label(top, TOP_METAL1, "VSS", *middle(0, 0))
    return top


def link(cell, first, second, with_metal5):
    (x1, y1), (x2, y2) = first, second
    across = (0, LINK_HALF) if y1 == y2 else (LINK_HALF, 0)
    layers = [TOP_METAL1, METAL5] if with_metal5 else [TOP_METAL1]
    for layer in layers:
        box(cell, layer, min(x1, x2) - across[0], min(y1, y2) - across[1], max(x1, x2) + across[0], max(y1, y2) + across[1])
    if with_metal5:
        x, y = (x1 + x2) // 2, (y1 + y2) // 2
        vias(cell, TOP_VIA1, x - 700, y - 700, x + 700, y + 700, 420, 420)


def substrate_tie(cell, x, y):
    tie = cell.layout().create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    place(cell, tie, x - 500, y - 500)
    for metal, via in ((METAL2, VIA1), (METAL3, VIA2), (METAL4, VIA3), (METAL5, VIA4)):
        box(cell, metal, x - 500, y - 500, x + 500, y + 500)
        vias(cell, via, x - 400, y - 400, x + 400, y + 400, 190, 220)


os.makedirs("build/gds", exist_ok=True)
for draw in (ota_pair, cfb_array):
    layout = pya.Layout()
    cell = draw(layout)
    layout.write(f"build/gds/{cell.name}.gds")
