# ----------------------------------------------------------------------------
# guard_ring.py   Closed n-tap ring around the input pair
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pownoise.layout import tech  # noqa: E402
from pownoise.layout.reading import CheckError, flat_region, load_cell  # noqa: E402

EXIT_OK      = 0
EXIT_MISSING = 1
EXIT_ERROR   = 2

# Longest stretch of ring, in nm, between two contacts under its Metal1
STRETCH_NM   = 2000


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def hole_region(polygon, hole):
    return db.Region(db.Polygon(list(polygon.each_point_hole(hole))))


def encloses(region, gates):
    """True when one polygon of `region` has a hole holding every gate."""
    for polygon in region.each():
        for hole in range(polygon.holes()):
            if gates.inside(hole_region(polygon, hole)).count() == gates.count():
                return True
    return False


def strapping(ring, metal, cont, gates):
    """None when the ring is strapped, or the requirement it fails.

    The ring's Metal1 must close around the gates, and the contacts under
    it must follow one another along the ring with at most STRETCH_NM
    between them. Each contact grows by half that stretch, so the grown
    contacts close around the gates exactly when no stretch is longer.
    """
    ring_region = db.Region(ring)
    strap = (metal & ring_region).merged()
    if not encloses(strap, gates):
        return "the ring's Metal1 does not close around the gates"

    strapped = cont.inside(ring_region).inside(strap)
    reach = (strapped.sized(STRETCH_NM // 2)).merged()
    if not encloses(reach, gates):
        return (f"a stretch of the ring longer than {STRETCH_NM / 1000:g} um has no contact "
                f"under its Metal1 ({strapped.count()} contacts in all)")
    return None


def check_guard_ring(layout, cell):
    """Return (passed, message) for the ring around every PMOS gate."""
    def layer(spec):
        return flat_region(layout, cell, spec)

    activ = layer(tech.ACTIV)
    poly  = layer(tech.GATPOLY)
    cont  = layer(tech.CONT)
    metal = layer(tech.METAL1)
    psd   = layer(tech.PSD)
    nwell = layer(tech.NWELL).merged()

    gates = (poly & activ & psd & nwell).merged()
    gate_count = gates.count()
    if gate_count == 0:
        raise CheckError(f"no PMOS gate (GatPoly and Activ and pSD and NWell) in cell {cell.name}")

    taps = ((activ & nwell) - psd - poly).merged()
    if taps.is_empty():
        return False, "no n-tap in the cell"

    rings = [tap for tap in taps.each() if tap.holes() > 0]
    if not rings:
        return False, "the n-tap has no closed ring"

    # closed rings around every gate
    enclosing = []
    most_enclosed = 0
    for ring in rings:
        for hole in range(ring.holes()):
            enclosed = gates.inside(hole_region(ring, hole)).count()
            if enclosed == gate_count:
                enclosing.append(ring)
                break
            most_enclosed = max(most_enclosed, enclosed)
    if not enclosing:
        return False, (f"{gate_count - most_enclosed} of {gate_count} PMOS gates "
                       "lie outside every closed n-tap ring")

    # contacts and one NWell
    contacted = [ring for ring in enclosing if not db.Region(ring).overlapping(cont).is_empty()]
    if not contacted:
        return False, "the closed n-tap ring around the gates has no contact"

    in_well = []
    for ring in contacted:
        ring_region = db.Region(ring)
        for well in nwell.each():
            well_region = db.Region(well)
            if (ring_region - well_region).is_empty() and (gates - well_region).is_empty():
                in_well.append(ring)
                break
    if not in_well:
        return False, "the ring and the PMOS gates are not in one NWell"

    # Metal1 strap and contact spacing
    failure = None
    for ring in in_well:
        failure = strapping(ring, metal, cont, gates)
        if failure is None:
            contacts = cont.inside(db.Region(ring)).count()
            return True, (f"{gate_count} PMOS gates inside a closed n-tap ring "
                          f"with {contacts} contacts under one Metal1 loop, in one NWell")
    return False, failure


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Require a closed n-tap ring around every PMOS gate, strapped in Metal1 "
                    "with a contact at least every 2 um.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_cell(args.gds, args.cell)
        passed, message = check_guard_ring(layout, cell)
    except CheckError as error:
        print(f"guard ring: error: {error}", file=sys.stderr)
        return EXIT_ERROR

    if passed:
        print(f"cell {cell.name}: {message}")
        print("guard ring: ok")
        return EXIT_OK
    print(f"guard ring missing: cell {cell.name}: {message}")
    return EXIT_MISSING


if __name__ == "__main__":
    sys.exit(main())
