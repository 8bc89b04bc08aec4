# Guard ring check layouts

import os
import sys

import klayout.db as db

# The kit's GDS numbers as literals, so that a check that misreads the
# layer map fails the passing layouts instead of agreeing with this script.
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
DIODE_MARK = (81, 23)

GRID = 0.005
PITCH_X = 36.0
PITCH_Y = 40.0
RAIL = (38.6, 39.6)
RING = (0.4, 1.9, 22.0, 23.5)
RING_WIDTH = 0.5
DIODE = (1.2, 2.7, 21.2, 22.7)
STRAP = (0.4, 1.4)
COLUMN_RAIL = (34.0, 35.0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.create_cell(name)

    def rect(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, cell, text, x1, y1, x2, y2):
        self.rect(cell, MET1, x1, y1, x2, y2)
        self.rect(cell, MET1_PIN, x1, y1, x2, y2)
        position = db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))
        cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.DText(text, position))

    def place(self, parent, child, x, y, name):
        instance = parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(61, name)

    def write(self, folder, name):
        path = os.path.join(folder, name)
        self.layout.write(path)
        print("guard-ring cases: wrote %s" % path)


# Draw one strip of the ring with a row of contacts along it
def strip(drawing, cell, x1, y1, x2, y2, implant, metal):
    drawing.rect(cell, implant, x1, y1, x2, y2)
    if not metal:
        return
    drawing.rect(cell, LI1, x1, y1, x2, y2)
    drawing.rect(cell, MET1, x1, y1, x2, y2)
    size = 0.17
    step = 0.51
    if x2 - x1 >= y2 - y1:
        y = (y1 + y2 - size) / 2
        x = x1 + 0.17
        while x + size <= x2 - 0.17:
            for layer in (LICON, MCON):
                drawing.rect(cell, layer, x, y, x + size, y + size)
            x += step
    else:
        x = (x1 + x2 - size) / 2
        y = y1 + 0.17
        while y + size <= y2 - 0.17:
            for layer in (LICON, MCON):
                drawing.rect(cell, layer, x, y, x + size, y + size)
            y += step


# Draw a tap ring, with an optional gap in the tap of its right side or of both sides
def ring(drawing, cell, implant=PSDM, gap=0.0, metal=True, abutting=False, both=False):
    x1, y1, x2, y2 = RING
    width = RING_WIDTH
    inner_y1 = y1 + width if abutting else y1
    inner_y2 = y2 - width if abutting else y2
    middle = round((y1 + y2) / 2 / GRID) * GRID
    strip(drawing, cell, x1, y1, x2, y1 + width, implant, metal)
    strip(drawing, cell, x1, y2 - width, x2, y2, implant, metal)
    drawing.rect(cell, TAP, x1, y1, x2, y1 + width)
    drawing.rect(cell, TAP, x1, y2 - width, x2, y2)
    for left, split in ((x1, gap and both), (x2 - width, gap)):
        if split:
            for layer in (implant, LI1, MET1):
                drawing.rect(cell, layer, left, y1, left + width, y2)
            drawing.rect(cell, TAP, left, y1, left + width, middle)
            drawing.rect(cell, TAP, left, middle + gap, left + width, y2)
        else:
            strip(drawing, cell, left, inner_y1, left + width, inner_y2, implant, metal)
            drawing.rect(cell, TAP, left, inner_y1, left + width, inner_y2)


def pixel(drawing, name, diode=DIODE, ring_kind="p", gap=0.0, both=False, metal=True, abutting=False,
          strap_end=None, own_label="GND", other_label=None, with_diode=True, channel=False):
    cell = drawing.cell(name)

    # Draw the GND rail across the pitch
    drawing.rect(cell, MET1, 0.0, RAIL[0], PITCH_X, RAIL[1])
    if own_label:
        drawing.label(cell, own_label, 0.0, RAIL[0] + 0.3, 0.4, RAIL[1] - 0.3)

    # Draw the diode as diffusion, n+ implant and the diode marker
    if with_diode:
        for layer in (DIFF, NSDM, DIODE_MARK):
            drawing.rect(cell, layer, *diode)

    # Draw the ring and its strap to the rail
    if ring_kind == "p":
        ring(drawing, cell, PSDM, gap, metal, abutting, both)
    elif ring_kind == "n":
        ring(drawing, cell, NSDM, gap, metal, abutting, both)
    if metal and ring_kind and not channel:
        top = RAIL[0] + 0.1 if strap_end is None else strap_end
        drawing.rect(cell, MET1, STRAP[0], RING[3] - RING_WIDTH, STRAP[1], top)
    if other_label:
        drawing.label(cell, other_label, STRAP[0], 30.0, STRAP[1], 30.4)

    # Draw a transistor outside the ring, which is no photodiode
    for layer in (DIFF, NSDM):
        drawing.rect(cell, layer, 25.0, 5.0, 27.0, 7.0)
    drawing.rect(cell, POLY, 25.85, 4.5, 26.0, 7.5)

    # Tie the ring to the drain and the source to the rail, so that only the channel joins them
    if channel:
        for x in (25.25, 26.45):
            for layer in (LICON, MCON):
                drawing.rect(cell, layer, x, 5.5, x + 0.17, 5.67)
            drawing.rect(cell, LI1, x - 0.08, 5.42, x + 0.25, 5.75)
        drawing.rect(cell, MET1, 25.17, 5.42, 25.5, RAIL[0] + 0.1)
        drawing.rect(cell, MET1, 26.37, 1.0, 26.7, 5.75)
        drawing.rect(cell, MET1, 0.4, 1.0, 26.7, 1.4)
        drawing.rect(cell, MET1, 0.4, 1.0, 0.8, RING[1] + 0.2)
    return cell


def single(folder, name, **options):
    drawing = Drawing()
    pixel(drawing, name.replace(".gds", ""), **options)
    drawing.write(folder, name)


def column(folder, name, open_row=None, top_label=True):
    drawing = Drawing()
    good = pixel(drawing, "pixel")
    broken = pixel(drawing, "pixel_open", gap=GRID) if open_row is not None else None
    top = drawing.cell(name.replace(".gds", ""))

    # Stack row 0 at the top, as in column8
    for row in range(8):
        y = (7 - row) * PITCH_Y
        drawing.place(top, broken if row == open_row else good, 0.0, y, "X%d" % row)

    # Join the pixels' rails with a vertical rail in the column cell
    drawing.rect(top, MET1, COLUMN_RAIL[0], 0.0, COLUMN_RAIL[1], 8 * PITCH_Y)
    if top_label:
        drawing.label(top, "GND", COLUMN_RAIL[0], 8 * PITCH_Y - 1.0, COLUMN_RAIL[1], 8 * PITCH_Y - 0.5)
    drawing.write(folder, name)


def main():
    if len(sys.argv) != 2:
        print("usage: guard_ring_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # Draw the passing layouts
    single(folder, "good_pixel.gds")
    single(folder, "abutting_strips.gds", abutting=True)
    single(folder, "diode_on_hole_edge.gds", diode=(RING[0] + RING_WIDTH,) + DIODE[1:])
    single(folder, "strap_abutting.gds", strap_end=RAIL[0])
    column(folder, "good_column.gds")

    # Draw each fault one grid step past its limit
    single(folder, "gap_ring.gds", gap=GRID)
    single(folder, "two_gaps.gds", gap=GRID, both=True)
    single(folder, "diode_into_ring.gds", diode=(RING[0] + RING_WIDTH - GRID,) + DIODE[1:])
    single(folder, "strap_short.gds", strap_end=RAIL[0] - GRID, other_label="VSUB")
    single(folder, "no_metal.gds", metal=False)
    single(folder, "through_channel.gds", channel=True)
    single(folder, "no_ring.gds", ring_kind=None)
    single(folder, "ntap_ring.gds", ring_kind="n")
    column(folder, "column_ring0_open.gds", open_row=0)
    column(folder, "column_ring7_open.gds", open_row=7)

    # Draw the layouts that can't be judged or hold nothing to judge
    single(folder, "no_diode.gds", with_diode=False)
    column(folder, "no_gnd_label.gds", top_label=False)

    drawing = Drawing()
    pixel(drawing, "first")
    pixel(drawing, "second")
    drawing.write(folder, "two_tops.gds")

    # Place a GND text on no metal, in a copy of the good pixel
    drawing = Drawing()
    cell = pixel(drawing, "label_off_metal", own_label=None)
    cell.shapes(drawing.layout.layer(*MET1_LABEL)).insert(db.DText("GND", db.DTrans(db.DVector(30.0, 30.0))))
    drawing.write(folder, "label_off_metal.gds")

    # Write a file of garbled bytes, a CIF file and a truncated copy of the good pixel
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(bytes((index * 37 + 11) % 256 for index in range(4096)))
    print("guard-ring cases: wrote %s" % path)
    path = os.path.join(folder, "cif_named.gds")
    with open(path, "w") as stream:
        stream.write("DS 1 1 1;\n9 cif_named;\nL NDIF;\nB 20000 20000 11200 12700;\nDF;\nC 1;\nE\n")
    print("guard-ring cases: wrote %s" % path)
    with open(os.path.join(folder, "good_pixel.gds"), "rb") as stream:
        whole = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(whole[:len(whole) // 2])
    print("guard-ring cases: wrote %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
