# ----------------------------------------------------------------------------
# junctions.py   Drain and source junction capacitance of the hv MOS devices
# ----------------------------------------------------------------------------
# AS, AD, PS and PD come from the kit's subcircuits, the JUNCAP2 parameters
# from its PSP cards with each corner's factors, and the equations are those
# of the kit's own PSP 103.6 Verilog-A (JUNCAP200). Voltages are magnitudes:
# reverse_v is the reverse bias of the junction for either polarity.

import ast
import math
import re
from pathlib import Path

import numpy as np

from . import kit

PARAMETER_FILE = "sg13g2_moshv_parm.lib"
SUBCIRCUIT_FILE = "sg13g2_moshv_mod.lib"
CORNER_FILE = kit.MODEL_LIBRARY

# Kit subcircuit to its PSP card (sg13g2_moshv_mod.lib)
CARDS = {
    "sg13_hv_nmos": "sg13g2_hv_nmos_psp",
    "sg13_hv_pmos": "sg13g2_hv_pmos_psp",
}

# Constants of the kit's Verilog-A (Common103_macrodefs.include,
# JUNCAP200_macrodefs.include, PSP103_macrodefs.include)
KELVIN  = 273.15
KBOL    = 1.3806505e-23
QELE    = 1.6021918e-19
MINTEMP = -250.0
VBILOW  = 5.0e-2
A       = 2.0
EPSCH   = 0.1
WEN     = 1.0e-6

# Clipping of the JUNCAP2 parameters (JUNCAP200_InitModel.include)
CJORBOT_LOW = 1.0e-12
CJOREDGE_LOW = 1.0e-18
VBIR_LOW = 5.0e-2
P_LOW, P_HIGH = 5.0e-2, 0.95

PARTS = ("bot", "sti", "gat")


class JunctionError(ValueError):
    """A width, finger count or reverse bias the junction cannot take."""


class KitFileError(RuntimeError):
    """A kit file or parameter that junctions.py needs and cannot read."""


# ----------------------------------------------------------------------------
# Expressions of the kit files
# ----------------------------------------------------------------------------

_FUNCTIONS = {"max": np.maximum, "min": np.minimum, "floor": np.floor}
_BINARY = {ast.Add: np.add, ast.Sub: np.subtract, ast.Mult: np.multiply,
           ast.Div: np.divide, ast.Pow: np.power}
_COMPARE = {ast.Eq: np.equal, ast.NotEq: np.not_equal, ast.Lt: np.less,
            ast.LtE: np.less_equal, ast.Gt: np.greater, ast.GtE: np.greater_equal}


def evaluate(text, names, source="the kit"):
    """Value of a SPICE parameter expression of numbers, names, + - * / **,
    comparisons and max, min and floor, with the names taken from `names`.
    Arrays in `names` broadcast."""
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise KitFileError(f"{source}: cannot read the expression '{text}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitFileError(f"{source}: '{node.id}' in '{text}' is not defined")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _BINARY:
            return _BINARY[type(node.op)](value(node.left), value(node.right))
        if (isinstance(node, ast.Compare) and len(node.ops) == 1
                and type(node.ops[0]) in _COMPARE):
            return _COMPARE[type(node.ops[0])](value(node.left), value(node.comparators[0]))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCTIONS and not node.keywords):
            return _FUNCTIONS[node.func.id](*[value(arg) for arg in node.args])
        raise KitFileError(f"{source}: cannot evaluate '{text}'")

    return value(tree)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def spice_number(text):
    """A SPICE number with its scale suffix, or None."""
    match = _NUMBER.match(text.strip())
    if not match:
        return None
    number, suffix = float(match.group(1)), match.group(2).lower()
    for name in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(name):
            return number * _SUFFIX[name]
    return number if not suffix else None


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def _read(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise KitFileError(f"kit file missing: {path}")
    return path, path.read_text(errors="replace")


def _strip(line):
    """A netlist line without its comment (*, or ; or $ after it)."""
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r"\s[;$]", line, maxsplit=1)[0]


def _logical_lines(text):
    """Lines of a netlist with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = _strip(raw).rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")


def _assignments(text):
    return {name.lower(): value for name, value in _ASSIGNMENT.findall(text)}


def read_corners(folder):
    """The .param values of each MOS corner section of cornerMOShv.lib."""
    path, text = _read(folder, CORNER_FILE)
    sections, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = sections.setdefault(words[1], {})
        elif keyword == ".endl":
            current = None
        elif keyword == ".param" and current is not None:
            for name, value in _assignments(line[len(words[0]):]).items():
                number = spice_number(value)
                if number is not None:      # statistical expressions are not needed
                    current[name] = number
    return path, sections


def read_card(folder, card):
    """Parameter texts of one .model card of sg13g2_moshv_parm.lib."""
    path, text = _read(folder, PARAMETER_FILE)
    for line in _logical_lines(text):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1] == card:
            return path, _assignments(" ".join(words[3:]))
    raise KitFileError(f"{path}: model card {card} missing")


def read_subcircuit(folder, device):
    """Defaults and the as, ad, ps and pd expressions of one kit subcircuit
    for rfmode = 0 and as not given: (defaults, condition, odd, even), where
    `condition` is true for the first branch."""
    path, text = _read(folder, SUBCIRCUIT_FILE)
    lines = _logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", device]), None)
    if start is None:
        raise KitFileError(f"{path}: subcircuit {device} missing")
    end = next((i for i in range(start, len(lines))
                if lines[i].lower().startswith(".ends")), len(lines))
    body = lines[start:end]
    defaults = {name: spice_number(value) for name, value in _assignments(body[0]).items()}

    def missing(what):
        return KitFileError(f"{path}: subcircuit {device}: {what} missing")

    # rfmode == 0, then as <= 1e-50, then the odd/even test
    try:
        i = next(i for i, line in enumerate(body)
                 if re.fullmatch(r"\.if\s*\(\s*rfmode\s*==\s*0\s*\)", line, re.I))
        i = next(j for j in range(i + 1, len(body))
                 if re.fullmatch(r"\.if\s*\(\s*as\s*<=\s*1e-50\s*\)", body[j], re.I))
        i += 1
        condition = re.fullmatch(r"\.if\s*\((.*)\)", body[i], re.I).group(1)
    except (StopIteration, AttributeError, IndexError):
        raise missing("the branch for rfmode = 0 with as not given") from None

    branches, current = [[], []], 0
    for line in body[i + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".else":
            current = 1
        elif keyword == ".endif":
            break
        elif keyword.startswith("."):
            raise missing("a plain odd/even branch")
        else:
            branches[current].append(line)
    geometries = []
    for branch in branches:
        instance = [line for line in branch if line.split()[0].lower().startswith("n")]
        if len(instance) != 1:
            raise missing("one PSP instance in each odd/even branch")
        words = instance[0].split()
        if len(words) < 6 or words[5] != CARDS[device]:
            raise KitFileError(f"{path}: subcircuit {device}: the instance is not "
                               f"of the card {CARDS[device]}")
        values = _assignments(" ".join(words[6:]))
        geometry = {}
        for name in ("as", "ad", "ps", "pd", "nf", "mult", "dta"):
            if name not in values:
                raise missing(f"{name} of the PSP instance")
            geometry[name] = values[name].strip("'{}")
        geometries.append(geometry)
    for name in ("w", "ng", "m", "z1", "z2", "wmin", "trise"):
        if defaults.get(name) is None:
            raise missing(f"the default of {name}")
    return path, defaults, condition, geometries[0], geometries[1]


def _card_number(path, card, params, name, names):
    if name not in params:
        raise KitFileError(f"{path}: parameter {name} missing in model {card}")
    text = params[name].strip("'{}").lower()
    number = spice_number(text)
    if number is not None:
        return number
    value = evaluate(text, names, f"{path}, model {card}, {name}")
    return float(value)


class Junction:
    """Junction parameters of one device at one corner, JUNCAP2's clipping
    applied, the drain's own set when SWJUNASYM asks for it."""

    def __init__(self, path, card, params, corner_params, side):
        def number(name):
            return _card_number(path, card, params, name, corner_params)

        def switch(name, allowed):
            value = int(math.floor(number(name) + 0.5))
            if value not in allowed:
                raise KitFileError(f"{path}, model {card}: {name} = {value}; "
                                   f"junctions.py handles {sorted(allowed)} only")
            return value

        self.swjuncap = switch("swjuncap", {2, 3})
        self.swgeo = switch("swgeo", {1, 2})
        asym = switch("swjunasym", {0, 1})
        suffix = "d" if side == "drain" and asym == 1 else ""

        self.trj = max(number("trj"), MINTEMP)
        self.wvaro, self.wvarl, self.wvarw = number("wvaro"), number("wvarl"), number("wvarw")
        self.wot = number("wot")
        if self.wvaro != 0.0 and self.wvarl != 0.0:
            raise KitFileError(f"{path}, model {card}: wvarl = {self.wvarl} makes WE "
                               "depend on L, which junctions.py does not take")
        self.cjor = {part: max(number(f"cjor{part}{suffix}"),
                               CJORBOT_LOW if part == "bot" else CJOREDGE_LOW)
                     for part in PARTS}
        self.vbir = {part: max(number(f"vbir{part}{suffix}"), VBIR_LOW) for part in PARTS}
        self.p = {part: min(max(number(f"p{part}{suffix}"), P_LOW), P_HIGH) for part in PARTS}
        self.phig = {part: number(f"phig{part}{suffix}") for part in PARTS}


def _load(folder):
    """Everything junctions.py reads from the kit's model folder."""
    corner_path, sections = read_corners(folder)
    corners = {}
    for name, (section, temp_c) in kit.CORNERS.items():
        if section not in sections:
            raise KitFileError(f"{corner_path}: section {section} missing")
        corners[name] = (sections[section], temp_c)

    devices = {}
    for device, card in CARDS.items():
        path, params = read_card(folder, card)
        sub_path, defaults, condition, odd, even = read_subcircuit(folder, device)
        if odd["dta"].lower() != "trise" or odd["nf"].lower() != "ng":
            raise KitFileError(f"{sub_path}: subcircuit {device}: expected nf='ng' "
                               "and dta=trise on the PSP instance")
        junctions = {}
        for name, (corner_params, _) in corners.items():
            junctions[name] = {side: Junction(path, card, params, corner_params, side)
                               for side in ("drain", "source")}
        devices[device] = {"defaults": defaults, "condition": condition,
                           "odd": odd, "even": even, "junctions": junctions}
    return {"corners": corners, "devices": devices}


KIT = _load(kit.models())


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def _arguments(device, w_um, fingers, reverse_v, corner):
    kit.device(device)
    kit.corner(corner)
    w_um, fingers, reverse_v = np.broadcast_arrays(
        np.asarray(w_um, dtype=float), np.asarray(fingers, dtype=float),
        np.asarray(reverse_v, dtype=float))
    for name, value in (("width", w_um), ("finger count", fingers),
                        ("reverse bias", reverse_v)):
        if not np.isfinite(value).all():
            raise JunctionError(f"{device}: {name} must be a finite number")
    if (w_um <= 0).any():
        raise JunctionError(f"{device}: width must be positive, got "
                            f"{w_um[w_um <= 0].flat[0]:g} um")
    if (fingers < 1).any() or (fingers != np.round(fingers)).any():
        bad = fingers[(fingers < 1) | (fingers != np.round(fingers))].flat[0]
        raise JunctionError(f"{device}: fingers must be a whole number of at least 1, "
                            f"got {bad:g}")
    if (reverse_v < 0).any():
        raise JunctionError(f"{device}: reverse bias must be a magnitude of 0 V or more "
                            f"(drain or source to bulk, either polarity), got "
                            f"{reverse_v[reverse_v < 0].flat[0]:g} V")
    return w_um, fingers, reverse_v


def diffusion(device, w_um, fingers):
    """AS, AD (m2), PS and PD (m) as the kit's subcircuit computes them
    when as is not given, in a dict."""
    w_um, fingers, _ = _arguments(device, w_um, fingers, 0.0, "tt")
    return {key: _result(value) for key, value in _diffusion(device, w_um, fingers).items()}


def _diffusion(device, w_um, fingers):
    entry = KIT["devices"][device]
    names = dict(entry["defaults"], w=w_um * 1e-6, ng=fingers)
    source = f"{SUBCIRCUIT_FILE}, {device}"
    first = np.asarray(evaluate(entry["condition"], names, source), dtype=bool)
    return {key: np.where(first, evaluate(entry["odd"][key], names, source),
                          evaluate(entry["even"][key], names, source))
            for key in ("as", "ad", "ps", "pd")}


# ----------------------------------------------------------------------------
# JUNCAP2
# ----------------------------------------------------------------------------

def _hypfunction5(x, x0, eps):
    """JUNCAP2's hypfunction5 and its derivative in x."""
    h1 = 4.0 * eps * eps
    h2d = x + eps * (eps / x0)
    h3 = x0 + h2d
    h4 = x0 - h2d
    h5 = np.sqrt(h4 * h4 + h1)
    value = 2.0 * (x * x0 / (h3 + h5))
    slope = 2.0 * x0 / (h3 + h5) - 2.0 * x * x0 * (1.0 - h4 / h5) / (h3 + h5) ** 2
    return value, slope


def _built_in(junction, temp_c):
    """VBI and CJO of each part at the device temperature."""
    tkr = KELVIN + junction.trj
    tkd = max(temp_c + KELVIN, KELVIN + MINTEMP)
    auxt = tkd / tkr
    phitr = KBOL / QELE * tkr
    phitd = KBOL / QELE * tkd
    deltaphigr = -(7.02e-4 * tkr * tkr) / (1108.0 + tkr)
    deltaphigd = -(7.02e-4 * tkd * tkd) / (1108.0 + tkd)
    vbi, cjo = {}, {}
    for part in PARTS:
        phigr = junction.phig[part] + deltaphigr
        phigd = junction.phig[part] + deltaphigd
        ftd = auxt ** 1.5 * math.exp(0.5 * (phigr / phitr - phigd / phitd))
        ubi = junction.vbir[part] * auxt - 2.0 * phitd * math.log(ftd)
        vbi[part] = ubi + phitd * math.log(1.0 + math.exp((VBILOW - ubi) / phitd))
        cjo[part] = junction.cjor[part] * (junction.vbir[part] / vbi[part]) ** junction.p[part]
    return vbi, cjo


def _lengths(device, junction, w_um, fingers, side):
    """Per finger bottom area, STI edge and gate edge, as PSP splits them."""
    shapes = _diffusion(device, w_um, fingers)
    area, perimeter = (shapes["ad"], shapes["pd"]) if side == "drain" else (
        shapes["as"], shapes["ps"])
    finger = w_um * 1e-6 / fingers                 # PSP's W_i, without wmin
    finger = np.maximum(finger, 1e-9)
    # delWOD of PSP; its WVARL term is zero (checked at import), so it needs no L
    delwod = junction.wvaro * (1.0 + junction.wvarw * WEN / finger)
    we = np.maximum(finger + delwod - 2.0 * junction.wot, 1e-9)
    correction = 1.0 if junction.swjuncap == 3 else 0.0
    return {"bot": np.maximum(area / fingers, 0.0),
            "sti": np.maximum(perimeter / fingers - correction * we, 0.0),
            "gat": np.maximum(we, 0.0)}


def _parts(device, w_um, fingers, reverse_v, corner, side):
    w_um, fingers, reverse_v = _arguments(device, w_um, fingers, reverse_v, corner)
    junction = KIT["devices"][device]["junctions"][corner][side]
    _, temp_c = KIT["corners"][corner]
    temp_c = temp_c + KIT["devices"][device]["defaults"]["trise"]
    vbi, cjo = _built_in(junction, temp_c)
    size = _lengths(device, junction, w_um, fingers, side)

    # Smoothing of the junction voltage (JuncapInitInstance): a part of zero
    # size takes its place from the other two
    vb = {part: np.full(w_um.shape, vbi[part]) for part in PARTS}
    pp = {part: np.full(w_um.shape, junction.p[part]) for part in PARTS}
    for part in PARTS:
        others = [other for other in PARTS if other != part]
        empty = size[part] == 0.0
        vb[part] = np.where(empty, vbi[others[0]] + vbi[others[1]], vb[part])
        pp[part] = np.where(empty, 0.9 * min(junction.p[o] for o in others), pp[part])
    vbimin = np.minimum(np.minimum(vb["bot"], vb["sti"]), vb["gat"])
    pmax = np.maximum(np.maximum(pp["bot"], pp["sti"]), pp["gat"])
    vch = vbimin * EPSCH
    vfmin = vbimin * (1.0 - A ** (-1.0 / pmax))

    v = -reverse_v                                  # forward junction voltage
    vj, slope = _hypfunction5(v, vfmin, vch)
    multiplier = fingers * KIT["devices"][device]["defaults"]["m"]
    farad = {}
    for part in PARTS:
        per = (cjo[part] * (1.0 - vj / vbi[part]) ** (-junction.p[part]) * slope
               + A * cjo[part] * (1.0 - slope))
        farad[part] = multiplier * size[part] * per
    return farad


def _result(value):
    return float(value) if np.ndim(value) == 0 else value


def parts(device, w_um, fingers, reverse_v, corner, side="drain"):
    """Bottom, STI-edge and gate-edge parts of drain_farad or source_farad,
    in F, as a dict with keys bottom, sti and gate."""
    if side not in ("drain", "source"):
        raise JunctionError(f"side must be drain or source, got {side}")
    farad = _parts(device, w_um, fingers, reverse_v, corner, side)
    return {"bottom": _result(farad["bot"]), "sti": _result(farad["sti"]),
            "gate": _result(farad["gat"])}


def drain_farad(device, w_um, fingers, reverse_v, corner):
    """Junction capacitance in F of the drain of `device` (W = w_um in
    `fingers` fingers, as and ad not given) at a reverse bias of reverse_v
    volts (a magnitude) at a MOS corner and its temperature."""
    farad = _parts(device, w_um, fingers, reverse_v, corner, "drain")
    return _result(farad["bot"] + farad["sti"] + farad["gat"])


def source_farad(device, w_um, fingers, reverse_v, corner):
    """Junction capacitance in F of the source, as drain_farad."""
    farad = _parts(device, w_um, fingers, reverse_v, corner, "source")
    return _result(farad["bot"] + farad["sti"] + farad["gat"])
