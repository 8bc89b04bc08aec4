# Photodiode guard ring check

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

CONDUCTORS = ["tap", "diff", "poly", "licon1", "li1", "mcon", "met1", "via",
              "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
CONNECTIONS = [("tap", "licon1"), ("diff", "licon1"), ("poly", "licon1"),
               ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"),
               ("met1", "via"), ("via", "met2"), ("met2", "via2"),
               ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
               ("met4", "via4"), ("via4", "met5")]
LABEL_METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
IMPLANTS = ["nsdm", "psdm"]

# Accept only files that open with the GDS HEADER record, because KLayout
# reads CIF, DXF and other formats under any name
GDS_HEADER = b"\x00\x06\x00\x02"


class Unreadable(Exception):
    pass


def needed_names():
    names = ["%s.drawing" % name for name in CONDUCTORS + IMPLANTS]
    names.append("areaid.diode")
    for metal in LABEL_METALS:
        names += ["%s.label" % metal, "%s.pin" % metal]
    return names


def read_map(path):
    if not os.path.isfile(path):
        raise Unreadable("no layer map at %s" % path)
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise Unreadable("cannot read the layer map %s: %s" % (path, error))

    # Take each 'name.purpose - layer/datatype' entry
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        if name is None:
            continue
        match = re.fullmatch(r"\s*(\S+) - (\d+)/(\d+)\s*", name)
        if not match:
            continue
        numbers = (int(match.group(2)), int(match.group(3)))
        layers.setdefault(match.group(1), []).append((numbers, entry.findtext("source")))

    # Refuse a needed layer given twice or whose source disagrees with its name
    needed = {}
    for key in needed_names():
        if key not in layers:
            continue
        numbers = {entry[0] for entry in layers[key]}
        if len(numbers) > 1:
            raise Unreadable("layer map %s: %s is given as %s" % (
                path, key, " and ".join("%d/%d" % pair for pair in sorted(numbers))))
        for pair, source in layers[key]:
            found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
            if source is not None and (not found or (int(found.group(1)), int(found.group(2))) != pair):
                raise Unreadable("layer map %s: %s - %d/%d has the source '%s'" % (path, key, *pair, source))
        needed[key] = numbers.pop()

    missing = [name for name in needed_names() if name not in needed]
    if missing:
        raise Unreadable("layer map %s lacks %s" % (path, ", ".join(missing)))
    return needed


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable("%s: no such file" % path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise Unreadable("%s: cannot read: %s" % (path, error))
    if head != GDS_HEADER:
        raise Unreadable("%s: not a GDS file" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable("%s: cannot read GDS: %s" % (path, str(error).strip()))

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise Unreadable("%s: no cell %s" % (path, cell_name))
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable("%s: %d top cells (%s), name one with --cell" % (path, len(tops), names))
    return layout, tops[0]


class Flat:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.layers = layers
        self.regions = {}

    def index(self, name):
        layer, datatype = self.layers[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        if name not in self.regions:
            index = self.index(name)
            if index is None:
                self.regions[name] = db.Region()
            else:
                self.regions[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
        return self.regions[name]

    # Cut the diffusion at each gate, so that no net runs through a channel
    def conductor(self, name):
        if name == "diff":
            if "diff" not in self.regions:
                self.regions["diff"] = (self.region("diff.drawing") - self.region("poly.drawing")).merged()
            return self.regions["diff"]
        return self.region("%s.drawing" % name)

    # Collect the top cell's own texts on the label and pin layers of each metal
    def labels(self):
        found = []
        for metal in LABEL_METALS:
            for purpose in ("label", "pin"):
                index = self.index("%s.%s" % (metal, purpose))
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if shape.is_text():
                        found.append((shape.text.string, metal, db.Texts([shape.text])))
        return found

    # Grow a net from its seed polygons through metal and cuts only
    def net(self, seeds):
        net = {name: db.Region() for name in CONDUCTORS}
        frontier = {}
        for name in CONDUCTORS:
            frontier[name] = seeds.get(name, db.Region())
            net[name] += frontier[name]
        while any(not region.is_empty() for region in frontier.values()):
            found = {name: db.Region() for name in CONDUCTORS}
            for first, second in CONNECTIONS:
                for source, target in ((first, second), (second, first)):
                    if not frontier[source].is_empty():
                        found[target] += self.conductor(target).interacting(frontier[source])
            for name in CONDUCTORS:
                frontier[name] = found[name] - net[name]
                net[name] += frontier[name]
        return net


def hole_region(polygon):
    holes = db.Region()
    for number in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return holes.merged()


def place(box, dbu):
    return "(%.3f, %.3f) to (%.3f, %.3f) um" % (box.left * dbu, box.bottom * dbu,
                                               box.right * dbu, box.top * dbu)


# Name the cells, with their instance paths, whose shapes make up a diode
def holders(flat, diode):
    names = []
    for name in ("diff.drawing", "areaid.diode"):
        index = flat.index(name)
        if index is None:
            continue
        shapes = flat.top.begin_shapes_rec_touching(index, diode.bbox())
        while not shapes.at_end():
            polygon = shapes.shape().polygon
            if polygon is not None and not db.Region(polygon.transformed(shapes.trans())).overlapping(diode).is_empty():
                # Take the instance names that Magic writes as GDS property 61
                path = []
                for element in shapes.path():
                    instance = element.inst()
                    path.append(str(instance.property(61)) if instance.property(61) is not None else "?")
                holder = shapes.cell().name
                if path:
                    holder += " " + "/".join(path)
                if holder not in names:
                    names.append(holder)
            shapes.next()
    return ", ".join(names) if names else "an unknown cell"


def judge(flat, diode, rings, n_rings, gnd_tap, gnd_labelled, labels, pin):
    box = diode.bbox()
    enclosing = []
    partial = False
    around = db.Box()

    # Sort the nearby p+ tap polygons by how they meet the diode
    for ring in rings:
        if not ring.bbox().touches(box):
            continue
        holes = hole_region(ring)
        ring_region = db.Region(ring)
        if not holes.is_empty() and (diode - holes).is_empty():
            enclosing.append(ring_region)
        elif not (diode & holes).is_empty() or not diode.overlapping(ring_region).is_empty():
            partial = True
        else:
            around += ring.bbox()

    if enclosing:
        if not gnd_labelled:
            return False, "ring not tied to %s, as the top cell has no %s label on a conductor" % (pin, pin)
        for ring in enclosing:
            if not ring.interacting(gnd_tap).is_empty():
                return True, "pass"

        # Name the other net by its top-cell labels
        names = set()
        for ring in enclosing:
            net = flat.net({"tap": flat.conductor("tap").interacting(ring)})
            for text, metal, point in labels:
                if not net[metal].interacting(point).is_empty():
                    names.add(text)
        if names:
            return False, "ring on another net (%s)" % ", ".join(sorted(names))
        return False, "ring on another net (unlabelled)"
    if partial:
        return False, "encloses only part of the diode"
    # Call the taps around the diode an open ring when their boxes together cover it
    if not around.empty() and around.contains(box.p1) and around.contains(box.p2):
        return False, "ring open (no hole)"
    for ring in n_rings:
        holes = hole_region(ring)
        if not holes.is_empty() and (diode - holes).is_empty():
            return False, "no p+ tap ring (an n+ tap ring only)"
    return False, "no p+ tap ring"


def check(path, layers, pin, cell_name):
    layout, top = read_layout(path, cell_name)
    flat = Flat(layout, top, layers)
    dbu = layout.dbu

    # Find the photodiodes: n+ diffusion that no poly crosses, with the diode marker
    n_diff = (flat.region("diff.drawing") & flat.region("nsdm.drawing")).merged()
    free = n_diff.not_overlapping(flat.region("poly.drawing"))
    diodes = (free + flat.region("areaid.diode")).merged()

    # Find the p+ and n+ taps
    tap = flat.conductor("tap")
    rings = list((tap & flat.region("psdm.drawing")).merged().each())
    n_rings = list((tap & flat.region("nsdm.drawing")).merged().each())

    # Grow the pin's net from its labels in the top cell
    labels = flat.labels()
    seeds = {}
    pin_texts = 0
    for text, metal, point in labels:
        if text == pin:
            pin_texts += 1
            seeds.setdefault(metal, db.Region())
            seeds[metal] += flat.conductor(metal).interacting(point)
    seeded = any(not region.is_empty() for region in seeds.values())
    gnd_tap = flat.net(seeds)["tap"] if seeded else db.Region()

    lines = []
    passed = 0
    ordered = sorted(diodes.each(), key=lambda polygon: (-polygon.bbox().top, polygon.bbox().left))
    for polygon in ordered:
        diode = db.Region(polygon)
        good, reason = judge(flat, diode, rings, n_rings, gnd_tap, seeded, labels, pin)
        passed += good
        verdict = "pass" if good else "FAIL " + reason
        lines.append("%s: diode in %s at %s: %s" % (top.name, holders(flat, diode), place(polygon.bbox(), dbu), verdict))

    failed = len(ordered) - passed
    notes = []
    if not ordered:
        notes.append("no photodiode")
    if pin_texts == 0:
        notes.append("no %s label in %s" % (pin, top.name))
    elif not seeded:
        notes.append("the %s label in %s is on no conductor" % (pin, top.name))
    good = bool(ordered) and failed == 0 and seeded
    noun = "photodiode" if len(ordered) == 1 else "photodiodes"
    summary = "%s (%s): %d %s, %d pass, %d fail" % (path, top.name, len(ordered), noun, passed, failed)
    if notes:
        summary += ", " + ", ".join(notes)
    lines.append(summary + (": PASS" if good else ": FAIL"))
    return good, lines


def main():
    parser = argparse.ArgumentParser(
        prog="check_guard_ring.py",
        description="Check that every photodiode sits in a closed p+ tap ring on the pin's net.")
    parser.add_argument("--pin", default="GND", help="label of the ring's net in the top cell (GND)")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    parser.add_argument("--map", help="KLayout layer properties file (the kit's sky130A.lyp)")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    options = parser.parse_args()

    map_path = options.map
    if map_path is None:
        kit = os.environ.get("PDK_ROOT", "/opt/pdk")
        map_path = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    try:
        layers = read_map(map_path)
    except Unreadable as error:
        print("guard-ring: %s" % error, file=sys.stderr)
        return 2

    status = 0
    for path in options.files:
        try:
            good, lines = check(path, layers, options.pin, options.cell)
        except Unreadable as error:
            print("guard-ring: %s: FAIL" % error)
            status = 2
            continue
        for line in lines:
            print(line)
        if not good:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    # Report a crash as a failure distinct from a failed diode
    try:
        sys.exit(main())
    except SystemExit:
        raise
    except BaseException as error:
        print("guard-ring: crashed: %s: %s" % (type(error).__name__, error), file=sys.stderr)
        sys.exit(2)
