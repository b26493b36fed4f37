# ----------------------------------------------------------------------------
# pair_cases.py   Synthetic PMOS input pairs for the layout checks
# ----------------------------------------------------------------------------
import random

import klayout.db as db

from pownoise.layout import tech

GATE_LENGTH  = 1000
GATE_WIDTH   = 2000
DIFFUSION    = 600
PITCH        = GATE_LENGTH + DIFFUSION
ROW_GAP      = 4000
NOTCH        = 500

GATE_CONTACT = 450
GATE_EXTEND  = 600
ENDCAP       = 180
OUTER_BUSES  = {"out": 1500, "dm": 2500, "tail": 3500}
INNER_BUSES  = {"inn": 1500, "vref": 2500}
BUS_WIDTH    = 400
JOIN_X       = {"tail": -2000, "out": -3000, "dm": -4000}
SHORT_X      = -1000
OUTER_BUS_X  = -4500
INNER_BUS_X  = -1500

STRAP        = 300
CONT         = tech.CONT_SIZE
VIA          = tech.VIA1_SIZE
CONT_PITCH   = 400

RING_SPACE   = 1000
RING_WIDTH   = 800
RING_PITCH   = 1200
RING_CUT     = 500
WELL_MARGIN  = tech.NWELL_NTAP_TGO
WELL_GAP     = 400
OXIDE_MARGIN = 500

UNITS = {"A": ("inn", "out"), "B": ("vref", "dm")}

GOOD_ROWS = ("DABBAD", "DBAABD")
NETS      = ("inn", "vref", "out", "dm", "tail", "vdd")
RINGS     = ("closed", "gap", "notch", "none", "separate_well", "uncontacted",
             "unstrapped", "strap_gap", "one_contact")


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def vertical(self, layer, x, start, end, width):
        half = width // 2
        return self.box(layer, x - half, min(start, end) - half, x + half, max(start, end) + half)

    def square(self, layer, x, y, size):
        half = size // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def label(self, pin, text, name, x, y):
        self.square(pin, x, y, BUS_WIDTH)
        self.cell.shapes(self.layout.layer(*text)).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def bbox(self):
        return self.cell.bbox()


def expand(pattern):
    """Finger slots with gate nets, and diffusion boundaries with their nets."""
    fingers = []
    diffusions = {}
    slot = 0
    for item in pattern:
        if item == ".":
            slot += 1
            continue
        diffusions.setdefault(slot, "tail")
        if item == "D":
            fingers.append((slot, "tail"))
            diffusions[slot + 1] = "tail"
            slot += 1
            continue
        gate, drain = UNITS[item]
        fingers += [(slot, gate), (slot + 1, gate)]
        diffusions[slot + 1] = drain
        diffusions[slot + 2] = "tail"
        slot += 2
    return fingers, diffusions


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def draw_row(drawing, index, pattern, shift, open_gate, narrow):
    """Draw one row; index 0 has its outer side below, index 1 above."""
    bottom = row_bottom(index)
    top = bottom + GATE_WIDTH
    sign = -1 if index == 0 else 1
    outer_edge, inner_edge = (bottom, top) if index == 0 else (top, bottom)

    def outer(distance):
        return outer_edge + sign * distance

    def inner(distance):
        return inner_edge - sign * distance

    fingers, diffusions = expand(pattern)
    if not fingers:
        return
    first, last = min(diffusions), max(diffusions)
    drawing.box(tech.ACTIV, first * PITCH, bottom, last * PITCH + DIFFUSION, top)
    drawing.box(tech.PSD, first * PITCH - tech.PSD_PGATE_ENCLOSURE, bottom - tech.PSD_PGATE_ENCLOSURE,
                last * PITCH + DIFFUSION + tech.PSD_PGATE_ENCLOSURE, top + tech.PSD_PGATE_ENCLOSURE)

    # gates
    # The gate straps of both rows run into the space between the rows, so
    # each row contacts its fingers in a column of its own.
    column = 250 if index == 0 else 750
    narrowed = False
    for position, (slot, gate) in enumerate(fingers):
        left = slot * PITCH + DIFFUSION + shift.get(gate, 0)
        dummy = gate == "tail"
        if dummy:
            drawing.box(tech.GATPOLY, left, outer(GATE_EXTEND), left + GATE_LENGTH, inner(ENDCAP))
            contact_y, bus_y = outer(GATE_CONTACT), outer_bus_y(index, "tail")
        else:
            drawing.box(tech.GATPOLY, left, outer(ENDCAP), left + GATE_LENGTH, inner(GATE_EXTEND))
            contact_y, bus_y = inner(GATE_CONTACT), inner_bus_y(gate)
        if narrow == gate and not narrowed:
            cut = db.Region(db.Box(left, outer(0), left + GATE_LENGTH, outer(-NOTCH)))
            activ = drawing.layout.layer(*tech.ACTIV)
            shapes = drawing.cell.shapes(activ)
            remaining = db.Region(shapes) - cut
            shapes.clear()
            shapes.insert(remaining)
            narrowed = True
        if open_gate is not None and dummy and position == (0 if open_gate == "left" else len(fingers) - 1):
            continue
        x = left + column
        drawing.square(tech.CONT, x, contact_y, CONT)
        drawing.vertical(tech.METAL1, x, contact_y, bus_y, STRAP)
        drawing.square(tech.VIA1, x, bus_y, VIA)

    # diffusion straps
    for boundary, net in diffusions.items():
        x = boundary * PITCH + DIFFUSION // 2
        y = bottom + 300
        while y + CONT // 2 <= top - 220:
            drawing.square(tech.CONT, x, y, CONT)
            y += CONT_PITCH
        bus_y = outer_bus_y(index, net)
        drawing.vertical(tech.METAL1, x, inner(STRAP), bus_y, STRAP)
        drawing.square(tech.VIA1, x, bus_y, VIA)


def row_bottom(index):
    return index * (GATE_WIDTH + ROW_GAP)


def outer_bus_y(index, net):
    if index == 0:
        return -OUTER_BUSES[net]
    return row_bottom(index) + GATE_WIDTH + OUTER_BUSES[net]


def inner_bus_y(net):
    return GATE_WIDTH + INNER_BUSES[net]


def draw_buses(drawing, rows, labels, short_inn_vref):
    right = drawing.bbox().right + 500

    # outer buses, joined between the rows
    for net in OUTER_BUSES:
        ys = [outer_bus_y(index, net) for index in range(len(rows))]
        for y in ys:
            drawing.box(tech.METAL2, OUTER_BUS_X, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
        if len(ys) == 2:
            drawing.vertical(tech.METAL1, JOIN_X[net], ys[0], ys[1], STRAP)
            for y in ys:
                drawing.square(tech.VIA1, JOIN_X[net], y, VIA)
        if net in labels:
            drawing.label(tech.METAL2_PIN, tech.METAL2_TEXT, net, OUTER_BUS_X + 300, ys[0])

    # gate buses between the rows
    for net in INNER_BUSES:
        y = inner_bus_y(net)
        drawing.box(tech.METAL2, INNER_BUS_X, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
        if net in labels:
            drawing.label(tech.METAL2_PIN, tech.METAL2_TEXT, net, INNER_BUS_X + 300, y)
    if short_inn_vref:
        low, high = inner_bus_y("inn"), inner_bus_y("vref")
        drawing.vertical(tech.METAL1, SHORT_X, low, high, STRAP)
        drawing.square(tech.VIA1, SHORT_X, low, VIA)
        drawing.square(tech.VIA1, SHORT_X, high, VIA)


# ----------------------------------------------------------------------------
# Ring, wells and oxide
# ----------------------------------------------------------------------------

def draw_ring(drawing, content, ring, labels, contact_pitch=RING_PITCH):
    inner = content.enlarged(RING_SPACE, RING_SPACE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    band = db.Region(outer) - db.Region(inner)
    middle = (inner.top + inner.bottom) // 2
    cut = db.Region(db.Box(inner.right - 100, middle - RING_CUT // 2,
                           outer.right + 100, middle + RING_CUT // 2))
    notch = db.Region(db.Box(inner.right + RING_WIDTH // 2 + 100, middle - RING_CUT // 2,
                             outer.right + 100, middle + RING_CUT // 2))
    if ring == "gap":
        band -= cut
    if ring == "notch":
        band -= notch
    drawing.region(tech.ACTIV, band)
    if ring == "strap_gap":
        drawing.region(tech.METAL1, band - cut)
    elif ring != "unstrapped":
        drawing.region(tech.METAL1, band)

    if ring != "uncontacted":
        centre = inner.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
        points = []
        for x in range(centre.left, centre.right + 1, contact_pitch):
            points += [(x, centre.bottom), (x, centre.top)]
        for y in range(centre.bottom + contact_pitch, centre.top, contact_pitch):
            points += [(centre.left, y), (centre.right, y)]
        if ring == "one_contact":
            points = points[:1]
        for x, y in points:
            contact = db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
            if ring in ("gap", "notch") and not cut.interacting(db.Region(contact)).is_empty():
                continue
            drawing.box(tech.CONT, contact.left, contact.bottom, contact.right, contact.top)

    if "vdd" in labels:
        drawing.label(tech.METAL1_PIN, tech.METAL1_TEXT, "vdd",
                      outer.left + RING_WIDTH // 2, middle)
    return inner, outer


def draw_extra_gate(drawing, outer):
    """A lone PMOS finger to the right of the ring."""
    left = outer.right + 2000
    bottom = outer.bottom + 2000
    activ = drawing.box(tech.ACTIV, left, bottom, left + 2 * DIFFUSION + GATE_LENGTH, bottom + GATE_WIDTH)
    drawing.box(tech.GATPOLY, left + DIFFUSION, bottom - ENDCAP,
                left + DIFFUSION + GATE_LENGTH, bottom + GATE_WIDTH + ENDCAP)
    psd = activ.enlarged(tech.PSD_PGATE_ENCLOSURE, tech.PSD_PGATE_ENCLOSURE)
    drawing.box(tech.PSD, psd.left, psd.bottom, psd.right, psd.top)
    return activ


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def draw_pair(path, rows=GOOD_ROWS, ring="closed", shift=None, open_gate=None, narrow=None,
              labels=NETS, short_inn_vref=False, gate_outside_ring=False,
              cell_name="tia_pair", wrapper=None, contact_pitch=RING_PITCH):
    """Write one pair layout to path and return path. Lengths are in nm.

    Each row is a string of items. "D" is a dummy finger (gate, source and
    drain on tail), "A" a two-finger unit of M1 (gates on inn, drain on out),
    "B" a two-finger unit of M2 (gates on vref, drain on dm) and "." an empty
    finger slot, which keeps the other fingers where they were.

    shift maps a gate net ("inn" or "vref") to an x offset of its fingers,
    open_gate ("left" or "right") leaves that end dummy of row 1 without a
    gate contact, narrow ("inn" or "vref") notches the Activ under the first
    finger of that net in row 1, wrapper names a top cell that places the
    pair cell once, and contact_pitch spaces the ring's contacts centre to
    centre.
    """
    if ring not in RINGS:
        raise ValueError(f"ring must be one of {RINGS}")
    drawing = Drawing(cell_name)
    shift = shift or {}

    for index, pattern in enumerate(rows):
        draw_row(drawing, index, pattern, shift,
                 open_gate if index == 0 else None, narrow if index == 0 else None)
    if rows:
        draw_buses(drawing, rows, labels, short_inn_vref)

    content = drawing.bbox() if rows else db.Box(0, 0, 5000, 5000)
    inner = content.enlarged(RING_SPACE, RING_SPACE)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    if ring != "none":
        inner, outer = draw_ring(drawing, content, ring, labels, contact_pitch)

    # wells and oxide
    well = outer
    if gate_outside_ring:
        well = well + draw_extra_gate(drawing, outer)
    well = well.enlarged(WELL_MARGIN, WELL_MARGIN)
    if ring == "separate_well":
        pair_well = content.enlarged(WELL_GAP, WELL_GAP)
        ring_well = db.Region(well) - db.Region(content.enlarged(2 * WELL_GAP, 2 * WELL_GAP))
        drawing.box(tech.NWELL, pair_well.left, pair_well.bottom, pair_well.right, pair_well.top)
        drawing.region(tech.NWELL, ring_well)
    else:
        drawing.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
    oxide = well.enlarged(OXIDE_MARGIN, OXIDE_MARGIN)
    drawing.box(tech.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)

    if wrapper is not None:
        top = drawing.layout.create_cell(wrapper)
        top.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans(db.Vector(7000, -3000))))

    drawing.layout.write(str(path))
    return path


def draw_unrelated(path, cell_name="tia_pair"):
    """A cell with one labelled Metal1 strap and no devices."""
    drawing = Drawing(cell_name)
    drawing.box(tech.METAL1, 0, 0, 5000, 300)
    drawing.label(tech.METAL1_PIN, tech.METAL1_TEXT, "inn", 2500, 150)
    drawing.layout.write(str(path))
    return path


def draw_two_tops(path):
    """Two top cells, each a good pair, so no single top cell exists."""
    draw_pair(path)
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("tia_pair").name = "tia_pair_copy"
    layout.read(str(path))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def write_random(path, seed=1, size=4096):
    """Random bytes with no GDSII header."""
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def write_garbled(path, seed=1, size=4096):
    """A GDSII header record followed by random bytes."""
    path.write_bytes(b"\x00\x06\x00\x02" + random.Random(seed).randbytes(size))
    return path


def write_truncated(path):
    """The first half of a good pair."""
    draw_pair(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
