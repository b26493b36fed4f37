# ----------------------------------------------------------------------------
# pair_geometry.py   Common-centroid geometry of the input pair
# ----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pownoise.layout import tech  # noqa: E402
from pownoise.layout.reading import CheckError, load_cell  # noqa: E402

DEVICES    = {"M1": "inn", "M2": "vref"}

# Centroids are float sums, so a shift of exactly the tolerance may land a
# hair above it.
ROUNDING_NM = 1e-6

EXIT_OK    = 0
EXIT_FAIL  = 1
EXIT_ERROR = 2


# ----------------------------------------------------------------------------
# Fingers and nets
# ----------------------------------------------------------------------------

@dataclass
class Finger:
    box:   db.Box
    row:   int = -1
    gate:  str = None
    left:  str = None
    right: str = None

    @property
    def dummy(self):
        return self.gate is not None and self.gate == self.left == self.right

    @property
    def width(self):
        return self.box.height()

    @property
    def centre(self):
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)


def box_key(box):
    return (box.left, box.bottom, box.right, box.top)


def extract(layout, cell):
    """Return (fingers, rows, labels) of a cell, flattening it in place.

    fingers is a list of Finger, rows a list of finger index lists ordered
    by x, and labels maps each net key to the label names on that net. Nets
    that carry the same single label share one key, as if joined by name.
    """
    cell.flatten(True)

    def index(spec):
        return layout.layer(*spec)

    def flat(spec):
        return db.Region(cell.begin_shapes_rec(index(spec)))

    # fingers
    gates = flat(tech.GATPOLY) & flat(tech.ACTIV)
    fingers = []
    for polygon in gates.each():
        box = polygon.bbox()
        if not polygon.is_box():
            centre = box.center()
            raise CheckError(f"gate finger at ({centre.x * layout.dbu:.3f}, "
                             f"{centre.y * layout.dbu:.3f}) um is not a rectangle")
        fingers.append(Finger(box))
    if not fingers:
        raise CheckError(f"no gate finger (GatPoly and Activ) in cell {cell.name}")
    finger_of = {box_key(finger.box): number for number, finger in enumerate(fingers)}
    finger_boxes = db.Region([finger.box for finger in fingers])

    # probes one database unit beside each finger
    left_of, right_of = {}, {}
    left_strips, right_strips = db.Region(), db.Region()
    for number, finger in enumerate(fingers):
        box = finger.box
        left = db.Box(box.left - 1, box.bottom, box.left, box.top)
        right = db.Box(box.right, box.bottom, box.right + 1, box.top)
        left_strips.insert(left)
        right_strips.insert(right)
        left_of[box_key(left)] = number
        right_of[box_key(right)] = number

    # rows
    rows = []
    for activ in flat(tech.ACTIV).merged().each():
        members = [finger_of[box_key(polygon.bbox())]
                   for polygon in finger_boxes.overlapping(db.Region(activ)).each()]
        if members:
            rows.append(sorted(members, key=lambda number: fingers[number].centre[0]))
    rows.sort(key=lambda members: (fingers[members[0]].box.bottom, fingers[members[0]].box.left))
    for row, members in enumerate(rows):
        for number in members:
            fingers[number].row = row

    # connectivity
    netlist_extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def conductor(spec, name):
        return netlist_extractor.make_layer(index(spec), name)

    poly   = conductor(tech.GATPOLY, "poly")
    activ  = conductor(tech.ACTIV, "activ")
    cont   = conductor(tech.CONT, "cont")
    metal1 = conductor(tech.METAL1, "metal1")
    via1   = conductor(tech.VIA1, "via1")
    metal2 = conductor(tech.METAL2, "metal2")
    diffusion = activ - poly
    netlist_extractor.register(diffusion, "diffusion")
    for layer in (poly, diffusion, cont, metal1, via1, metal2):
        netlist_extractor.connect(layer)
    for lower, upper in ((poly, cont), (diffusion, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        netlist_extractor.connect(lower, upper)
    netlist_extractor.extract_netlist()
    circuit = netlist_extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"no netlist extracted for cell {cell.name}")

    # labels
    texts = [(db.Texts(cell.begin_shapes_rec(index(tech.METAL1_TEXT))), metal1),
             (db.Texts(cell.begin_shapes_rec(index(tech.METAL2_TEXT))), metal2)]
    drawn = {text.string.strip() for collection, _ in texts for text in collection.each()}

    labels = {}
    nets = []
    for net in circuit.each_net():
        names = set()
        for collection, metal in texts:
            shapes = netlist_extractor.shapes_of_net(net, metal, True)
            if not shapes.is_empty():
                names |= {text.string.strip() for text in collection.interacting(shapes).each()}
        key = "+".join(sorted(names)) if names else f"${net.cluster_id}"
        labels[key] = names
        nets.append((net, key))

    for name in DEVICES.values():
        if name not in drawn:
            raise CheckError(f"no label {name} on Metal1 or Metal2 text in cell {cell.name}")
        if not any(name in names for names in labels.values()):
            raise CheckError(f"label {name} touches no Metal1 or Metal2 shape")

    # gate and diffusion nets of each finger
    for net, key in nets:
        gate_shapes = netlist_extractor.shapes_of_net(net, poly, True)
        if not gate_shapes.is_empty():
            for polygon in finger_boxes.overlapping(gate_shapes).each():
                fingers[finger_of[box_key(polygon.bbox())]].gate = key
        diffusion_shapes = netlist_extractor.shapes_of_net(net, diffusion, True)
        if not diffusion_shapes.is_empty():
            for polygon in left_strips.overlapping(diffusion_shapes).each():
                fingers[left_of[box_key(polygon.bbox())]].left = key
            for polygon in right_strips.overlapping(diffusion_shapes).each():
                fingers[right_of[box_key(polygon.bbox())]].right = key

    return fingers, rows, labels


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def devices(fingers):
    """Finger lists of M1 and M2; a dummy belongs to neither."""
    return {device: [finger for finger in fingers if finger.gate == net and not finger.dummy]
            for device, net in DEVICES.items()}


def centroid(members):
    total = sum(finger.width for finger in members)
    x = sum(finger.width * finger.centre[0] for finger in members) / total
    y = sum(finger.width * finger.centre[1] for finger in members) / total
    return x, y


def rule_labels(labels):
    shorted = sorted(" and ".join(sorted(names)) for names in labels.values()
                     if len(names) > 1 and names & set(DEVICES.values()))
    if shorted:
        return False, f"FAIL one net carries {'; '.join(shorted)}"
    return True, "inn and vref on nets of their own: ok"


def rule_centroid(groups, dbu, tolerance_nm):
    if not groups["M1"] or not groups["M2"]:
        empty = " and ".join(device for device in DEVICES if not groups[device])
        return False, f"FAIL no fingers in {empty}"
    nm = dbu * 1000
    (x1, y1), (x2, y2) = centroid(groups["M1"]), centroid(groups["M2"])
    dx, dy = (x1 - x2) * nm, (y1 - y2) * nm
    text = (f"M1 ({x1 * dbu:.4f}, {y1 * dbu:.4f}) um, M2 ({x2 * dbu:.4f}, {y2 * dbu:.4f}) um, "
            f"offset ({dx:.3f}, {dy:.3f}) nm, tolerance {tolerance_nm:g} nm")
    passed = abs(dx) <= tolerance_nm + ROUNDING_NM and abs(dy) <= tolerance_nm + ROUNDING_NM
    return passed, f"{text}: {'ok' if passed else 'FAIL'}"


def describe(finger, dbu):
    x, y = finger.centre
    return (f"finger at ({x * dbu:.3f}, {y * dbu:.3f}) um with gate {finger.gate}, "
            f"diffusions {finger.left} and {finger.right}")


def rule_row_ends(fingers, rows, dbu):
    problems = []
    for row, members in enumerate(rows, start=1):
        ends = [("left", members[0]), ("right", members[-1])]
        for side, number in ends[: 1 if len(members) == 1 else 2]:
            if not fingers[number].dummy:
                problems.append(f"row {row} {side} end {describe(fingers[number], dbu)} is not a dummy")
    if problems:
        return False, "FAIL " + "; ".join(problems)
    return True, f"{len(rows)} rows, each ending in a dummy at both ends: ok"


def rule_size(groups, dbu):
    counts = {device: len(members) for device, members in groups.items()}
    widths = {device: sum(finger.width for finger in members) for device, members in groups.items()}
    text = ", ".join(f"{device} {counts[device]} fingers {widths[device] * dbu:.3f} um" for device in DEVICES)
    passed = (counts["M1"] == counts["M2"] and widths["M1"] == widths["M2"]
              and counts["M1"] > 0 and counts["M2"] > 0)
    return passed, f"{text}: {'ok' if passed else 'FAIL'}"


def check_pair(layout, cell, tolerance_nm):
    """Return (passed, report lines)."""
    fingers, rows, labels = extract(layout, cell)
    groups = devices(fingers)
    dummies = sum(finger.dummy for finger in fingers)
    others = len(fingers) - dummies - len(groups["M1"]) - len(groups["M2"])
    lines = [f"cell {cell.name}: {len(fingers)} fingers in {len(rows)} rows, "
             f"M1 {len(groups['M1'])}, M2 {len(groups['M2'])}, dummies {dummies}, others {others}"]

    results = [("labels", "labels", rule_labels(labels)),
               ("rule A", "rule A centroid", rule_centroid(groups, layout.dbu, tolerance_nm)),
               ("rule B", "rule B row ends", rule_row_ends(fingers, rows, layout.dbu)),
               ("rule C", "rule C size", rule_size(groups, layout.dbu))]
    failed = []
    for name, title, (passed, text) in results:
        lines.append(f"{title}: {text}")
        if not passed:
            failed.append(name)
    if failed:
        lines.append(f"pair geometry: FAIL ({', '.join(failed)})")
    else:
        lines.append("pair geometry: ok")
    return not failed, lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the common-centroid geometry of the input pair cell.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.add_argument("--tolerance-nm", type=float, default=1.0,
                        help="largest centroid offset of M1 from M2 in x and y (default 1)")
    args = parser.parse_args(argv)
    if not args.tolerance_nm >= 0:
        parser.error("--tolerance-nm must be zero or more")

    try:
        layout, cell = load_cell(args.gds, args.cell)
        passed, lines = check_pair(layout, cell, args.tolerance_nm)
    except CheckError as error:
        print(f"pair geometry: error: {error}", file=sys.stderr)
        return EXIT_ERROR

    print("\n".join(lines))
    return EXIT_OK if passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
