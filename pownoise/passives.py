# ----------------------------------------------------------------------------
# passives.py   rppd resistance and cap_cmim capacitance at the kit's corners
# ----------------------------------------------------------------------------
# Every number is read at import from the kit's cornerRES.lib, cornerCAP.lib,
# resistors_mod.lib and capacitors_mod.lib under $PDK_ROOT, and a card that
# grows an element or parameter without a rule here stops the import. The
# body of rppd follows r3_cmc's DC equation with its end resistances in
# series. Its voltage terms add under 1e-5 at a segment's few hundred mV, and
# cap_cmim's 55 mOhm series resistor is left out.

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

CORNERS = ("typ", "bcs", "wcs")

RES_LIBRARY = "cornerRES.lib"
CAP_LIBRARY = "cornerCAP.lib"
RES_DEVICES = "resistors_mod.lib"
CAP_DEVICES = "capacitors_mod.lib"
RPPD        = "rppd"
CMIM        = "cap_cmim"

MICRON = 1e-6


class PassiveError(kit.KitError):
    """A passive corner, size or kit card that this module can't evaluate."""


# ----------------------------------------------------------------------------
# Corner names and library lines
# ----------------------------------------------------------------------------

def check_corner(name):
    """Refuse every corner name but typ, bcs and wcs."""
    if name not in CORNERS:
        raise PassiveError(f"unknown passive corner {name!r}; known: {', '.join(CORNERS)}")
    return name


def res_section(corner):
    return f"res_{check_corner(corner)}"


def cap_section(corner):
    return f"cap_{check_corner(corner)}"


def res_line(corner, models=None):
    """The .lib line that loads the kit's resistors at a corner."""
    folder = Path(models) if models is not None else kit.models()
    return f".lib {folder / RES_LIBRARY} {res_section(corner)}"


def cap_line(corner, models=None):
    """The .lib line that loads the kit's capacitors at a corner."""
    folder = Path(models) if models is not None else kit.models()
    return f".lib {folder / CAP_LIBRARY} {cap_section(corner)}"


def _check_size(device, w_um, l_um):
    for name, value in (("width", w_um), ("length", l_um)):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise PassiveError(f"{device}: {name} {value!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise PassiveError(f"{device}: {name} {value} um must be positive")
    return float(w_um), float(l_um)


def _check_temperature(temp_c):
    try:
        number = float(temp_c)
    except (TypeError, ValueError):
        raise PassiveError(f"temperature {temp_c!r} is not a number") from None
    if not math.isfinite(number):
        raise PassiveError(f"temperature {temp_c} C is not finite")
    return number


# ----------------------------------------------------------------------------
# Netlist text: logical lines, sections, subcircuits, assignments
# ----------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


def _lines(text):
    """Logical lines in lower case: continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$\s|//", line, maxsplit=1)[0].strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def _section(lines, name, source):
    """Lines of `.lib name` ... `.endl` in a corner library."""
    inside, found, body = False, False, []
    for line in lines:
        words = line.split()
        if not inside and words[:1] == [".lib"] and words[1:] == [name]:
            inside, found = True, True
        elif inside and words[:1] == [".endl"]:
            return body
        elif inside:
            body.append(line)
    if found:
        raise PassiveError(f"{source}: section {name} has no .endl")
    raise PassiveError(f"{source}: no section {name}")


def _subckt(lines, name, source):
    """(ports, body lines) of `.subckt name ...` ... `.ends`."""
    for start, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            ports = [word for word in words[2:] if "=" not in word]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] == [".ends"]:
                    return ports, lines[start + 1:end]
            raise PassiveError(f"{source}: subckt {name} has no .ends")
    raise PassiveError(f"{source}: no subckt {name}")


def _model(lines, name, source):
    """(type, {parameter: expression}) of `.model name type (...)`."""
    for line in lines:
        words = line.split(None, 3)
        if words[:2] == [".model", name] and len(words) >= 3:
            kind = words[2].split("(")[0]
            rest = line.split(None, 2)[2][len(kind):].strip()
            rest = re.sub(r"^\((.*)\)$", r"\1", rest)
            return kind, _assignments(rest)
    raise PassiveError(f"{source}: no model {name}")


def _assignments(text):
    return {name: value.strip("{}'") for name, value in ASSIGNMENT.findall(text)}


def _params(lines):
    """Every `.param` assignment of `lines`, in order."""
    pairs = []
    for line in lines:
        if line.split()[:1] == [".param"]:
            pairs += list(_assignments(line[len(".param"):]).items())
    return pairs


def _elements(lines):
    """(name, nodes and model, {parameter: expression}) of each element line."""
    elements = []
    for line in lines:
        if line.startswith("."):
            continue
        first = ASSIGNMENT.search(line)
        start = first.start() if first else len(line)
        head = line[:start].split()
        elements.append((head[0], head[1:], _assignments(line[start:])))
    return elements


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
             "abs": abs, "min": min, "max": max, "pow": pow}
ALLOWED = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Compare, ast.Constant, ast.Name,
           ast.Load, ast.Call, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub,
           ast.UAdd, ast.Gt, ast.Lt, ast.GtE, ast.LtE, ast.Eq, ast.NotEq)


@dataclass(frozen=True)
class Expression:
    text:   str
    code:   object
    source: str

    def __call__(self, names):
        try:
            value = eval(self.code, {"__builtins__": {}, **FUNCTIONS}, names)
        except NameError as error:
            missing = str(error).split("'")[1] if "'" in str(error) else str(error)
            raise PassiveError(f"{self.source}: {self.text} uses {missing}, "
                               f"which is not defined") from None
        except (ArithmeticError, ValueError) as error:
            raise PassiveError(f"{self.source}: {self.text} does not evaluate: {error}") from None
        return float(value)


def _expression(text, source):
    """A spice expression compiled for evaluation; only arithmetic passes."""
    python = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)),
                        text.replace("^", "**"))
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise PassiveError(f"{source}: can't read expression {text}") from None
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED) or (
                isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name)
                                                    and node.func.id in FUNCTIONS)) or (
                isinstance(node, ast.Constant) and not isinstance(node.value, (int, float))):
            raise PassiveError(f"{source}: can't read expression {text}")
    return Expression(text, compile(tree, source, "eval"), source)


def _compile(pairs, source):
    return tuple((name, _expression(text, f"{source}, {name}")) for name, text in pairs)


def _evaluate(compiled, names):
    """Evaluate (name, Expression) pairs in order, each seeing the ones before."""
    names = dict(names)
    for name, expression in compiled:
        names[name] = expression(names)
    return names


# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------

# r3_cmc parameters with a bearing on the DC resistance, at the defaults of
# r3_cmc.va (libs.tech/verilog-a/r3_cmc, version 1.1.2)
R3_DEFAULTS = {
    "type": -1.0, "scale": 1.0, "shrink": 0.0, "tnom": 27.0, "tminclip": -100.0,
    "tmaxclip": 500.0, "rsh": 100.0, "xw": 0.0, "nwxw": 0.0, "wexw": 0.0, "fdrw": 1.0,
    "fdxwinf": 0.0, "xl": 0.0, "xlw": 0.0, "dxlsat": 0.0, "nst": 1.0, "ats": 0.0,
    "atsl": 0.0, "dfinf": 0.01, "dfw": 0.0, "dfl": 0.0, "dfwl": 0.0, "sw_dfgeo": 1.0,
    "dp": 2.0, "dpw": 0.0, "dpwe": 0.5, "dpl": 0.0, "dple": 2.0, "dpwl": 0.0,
    "ecrit": 4.0, "ecorn": 0.4, "sw_vsatt": 0.0, "xvsat": 0.0, "du": 0.02, "rc": 0.0,
    "rcw": 0.0, "tc1": 0.0, "tc2": 0.0, "tc1l": 0.0, "tc2l": 0.0, "tc1w": 0.0,
    "tc2w": 0.0, "tc1wl": 0.0, "tc2wl": 0.0, "tc1rc": 0.0, "tc2rc": 0.0, "tc1dp": 0.0,
    "tc2dp": 0.0, "grpo": 1.0e-12,
    # instance
    "w": 1e-6, "l": 1e-6, "wd": 0.0, "c1": 0.0, "c2": 0.0, "trise": 0.0, "m": 1.0,
}

# r3_cmc parameters that must keep these values, as this module has no rule
# for others: they switch on diode currents, self-heating, pinch-off forms,
# linearisation or statistical shifts
R3_FIXED = {"sw_et": 0.0, "sw_lin": 0.0, "sw_accpo": 0.0, "sw_mman": 0.0, "isa": 0.0,
            "isp": 0.0, "nsig_rsh": 0.0, "nsig_w": 0.0, "nsig_l": 0.0}
R3_FIXED_DEFAULTS = {"sw_et": 1.0}

# r3_cmc parameters with no bearing on the DC resistance while the above hold
R3_IGNORED = {
    "level", "version", "subversion", "revision", "tmin", "tmax", "rthresh", "imax",
    "lmin", "lmax", "wmin", "wmax", "jmax", "vmax", "fc", "na", "np", "ca", "cja",
    "pa", "ma", "aja", "cp", "cjp", "pp", "mp", "ajp", "vbv", "ibv", "nbv", "kfn", "afn",
    "bfn", "sw_fngeo", "ea", "xis", "tc1vbv", "tc2vbv", "tc1nbv", "tc1kfn", "tegth",
    "gth0", "gthp", "gtha", "gthc", "cth0", "cthp", "ctha", "cthc", "sig_rsh", "sig_w",
    "sig_l", "smm_rsh", "smm_w", "smm_l", "sw_mmgeo", "sw_noise", "a1", "a2", "p1", "p2",
    "nsmm_rsh", "nsmm_w", "nsmm_l", "dtemp", "dta", "atsinf", "dpinf", "mult",
}

# ngspice C model parameters (src/spicelib/devices/cap/cap.c) with a rule here
CAP_MODEL = {"cj": 0.0, "cjsw": 0.0, "narrow": 0.0, "short": 0.0, "tc1": 0.0, "tc2": 0.0,
             "tnom": 27.0, "defw": 1e-5, "defl": 0.0}
CAP_INSTANCE = {"w", "l", "scale", "m", "tc1", "tc2", "ic"}


@dataclass(frozen=True)
class Card:
    """A subcircuit of one element and the model of that element."""
    name:     str
    params:   tuple    # (name, Expression) of the subcircuit's .param lines
    instance: tuple    # (name, Expression) of the element's parameters
    model:    tuple    # (name, Expression) of the model's parameters


@dataclass(frozen=True)
class Library:
    res:  dict         # corner -> {name: value} of cornerRES.lib's section
    cap:  dict         # corner -> {name: value} of cornerCAP.lib's section
    rppd: Card
    cmim: Card


def load(models=None):
    """Read the corner sections and both cards from the kit's model folder."""
    folder = Path(models) if models is not None else kit.models()
    res = _corner_sections(folder / RES_LIBRARY, "res", RES_DEVICES, "rsh_rppd")
    cap = _corner_sections(folder / CAP_LIBRARY, "cap", CAP_DEVICES, "cap_carea")
    library = Library(res, cap, _rppd_card(folder / RES_DEVICES), _cmim_card(folder / CAP_DEVICES))
    # Every corner's cards evaluate, so a card without a rule here stops the load
    for corner in CORNERS:
        _r3_device(library, corner, 1.0, 10.0, 27.0)
        _cmim(library, corner, 10.0, 10.0, 27.0)
    return library


def _corner_sections(path, prefix, devices, needed):
    lines = _lines(_read(path))
    sections = {}
    for corner in CORNERS:
        name = f"{prefix}_{corner}"
        body = _section(lines, name, path.name)
        includes = [line.split()[1] for line in body if line.split()[:1] == [".include"]]
        if includes != [devices.lower()]:
            raise PassiveError(f"{path.name}: section {name} includes {includes or 'nothing'} "
                               f"where {devices} is expected")
        values = _evaluate(_compile(_params(body), f"{path.name} {name}"), {})
        if needed not in values:
            raise PassiveError(f"{path.name}: section {name} sets no {needed}")
        sections[corner] = values
    return sections


def _rppd_card(path):
    source = path.name
    lines = _lines(_read(path))
    ports, body = _subckt(lines, RPPD, source)
    kind, model = _model(body, "res_rppd", source)
    if kind != "r3_cmc":
        raise PassiveError(f"{source}: res_rppd is a {kind} model, not r3_cmc")

    elements = _elements(body)
    if len(elements) != 1 or elements[0][1][-1:] != ["res_rppd"]:
        raise PassiveError(f"{source}: subckt {RPPD} holds "
                           f"{', '.join(element[0] for element in elements) or 'no element'} "
                           f"where one res_rppd element is expected")
    element = elements[0]
    _, nodes, instance = element
    # r3_cmc's nodes are n1 nc n2 [dt]: terminal 1, bn, terminal 2
    if len(ports) != 3 or nodes[:3] != [ports[0], ports[2], ports[1]]:
        raise PassiveError(f"{source}: subckt {RPPD} {' '.join(ports)} wires its r3_cmc as "
                           f"{' '.join(nodes[:-1])}, not as terminal 1, bn, terminal 2")

    for name in list(model) + list(instance):
        if name not in R3_DEFAULTS and name not in R3_FIXED and name not in R3_IGNORED:
            raise PassiveError(f"{source}: res_rppd sets {name}, which passives.py does not model")
    params = _compile(_params(body), f"{source} {RPPD}")
    return Card(RPPD, params, _compile(instance.items(), f"{source} {RPPD} {element[0]}"),
                _compile(model.items(), f"{source} res_rppd"))


def _cmim_card(path):
    source = path.name
    lines = _lines(_read(path))
    kind, model = _model(lines, "cmim_core", source)
    if kind != "c":
        raise PassiveError(f"{source}: cmim_core is a {kind} model, not C")
    for name in model:
        if name not in CAP_MODEL:
            raise PassiveError(f"{source}: cmim_core sets {name}, which passives.py does not model")

    ports, body = _subckt(lines, CMIM, source)
    capacitors = [element for element in _elements(body) if element[0].startswith("c")]
    others = [element for element in _elements(body) if not element[0].startswith("c")]
    if not capacitors or any(element[1][-1] != "cmim_core" for element in capacitors):
        raise PassiveError(f"{source}: subckt {CMIM} has a capacitor not on cmim_core")
    if any(not element[0].startswith("r") for element in others):
        raise PassiveError(f"{source}: subckt {CMIM} holds "
                           f"{', '.join(element[0] for element in others)} beside its capacitor")
    # The .if and .else branches differ in ic only
    sizes = {tuple(sorted((name, text) for name, text in element[2].items() if name != "ic"))
             for element in capacitors}
    if len(sizes) != 1:
        raise PassiveError(f"{source}: subckt {CMIM}'s branches give different capacitors")
    instance = dict(sizes.pop())
    for name in instance:
        if name not in CAP_INSTANCE:
            raise PassiveError(f"{source}: {CMIM}'s capacitor sets {name}, "
                               f"which passives.py does not model")
    for name in ("w", "l"):
        if name not in instance:
            raise PassiveError(f"{source}: {CMIM}'s capacitor sets no {name}")
    return Card(CMIM, _compile(_params(body), f"{source} {CMIM}"),
                _compile(instance.items(), f"{source} {CMIM} capacitor"),
                _compile(model.items(), f"{source} cmim_core"))


def _instance(card, globals_, overrides):
    """Subcircuit parameters with the instance's, then element and model values."""
    names = dict(globals_)
    for name, expression in card.params:
        names[name] = overrides[name] if name in overrides else expression(names)
    element = {name: expression(names) for name, expression in card.instance}
    return names, element


# ----------------------------------------------------------------------------
# rppd
# ----------------------------------------------------------------------------

KB_NIST2004   = 1.3806505e-23
QQ_NIST2004   = 1.60217653e-19
TABS_NIST2004 = 273.15


def rppd_ohm(w_um, l_um, res_corner, temp_c, v_across=0.0):
    """DC resistance in ohm of one rppd instance with b = 0, terminal 1 to 2.

    The instance is drawn w_um by l_um, at cornerRES.lib's section of
    `res_corner` and at temp_c. Terminal 2 and bn are at 0 V and terminal 1 at
    v_across; the result is v_across over the current, or its limit at 0 V.
    """
    w_um, l_um = _check_size(RPPD, w_um, l_um)
    temp_c = _check_temperature(temp_c)
    check_corner(res_corner)
    v_across = float(v_across)
    if not math.isfinite(v_across):
        raise PassiveError(f"{RPPD}: voltage {v_across} V is not finite")
    device = _r3_device(LIBRARY, res_corner, w_um, l_um, temp_c)
    volts = v_across if v_across != 0 else 1e-6
    return volts / device.current(volts)


@dataclass(frozen=True)
class R3:
    """The r3_cmc element of an rppd instance at its temperature."""
    type:     float
    rc1:      float     # end resistances with their temperature factor
    rc2:      float
    gf:       float
    df:       float
    dfsq:     float
    dp:       float
    vpo:      float
    nsteff:   float
    atspo:    float
    lde:      float
    leffe_um: float
    ecrneff:  float
    iecrit:   float
    dufctr:   float
    uoff:     float
    grpo:     float

    def body(self, vrb, vc1, vc2):
        """Irb of r3Ibody with sw_accpo = 0: current from i2 to i1 (n-body form)."""
        if vrb < 0.0:
            flip, v1ci, vrbi = -1.0, -vc2, -vrb
        else:
            flip, v1ci, vrbi = 1.0, -vc1, vrb
        if v1ci > self.vpo:
            v1cl = self.vpo - self.nsteff * _log1pexp((self.vpo - v1ci) / self.nsteff)
        else:
            v1cl = v1ci - self.nsteff * _log1pexp((v1ci - self.vpo) / self.nsteff)
        v1c = max(v1cl, -0.4 * self.dp)
        pe = self.dp + 2.0 * v1c
        vsat = self._vsat(pe, v1c)
        vrbeff = 2.0 * vrbi * vsat / (math.sqrt((vrbi - vsat) ** 2 + self.atspo)
                                      + math.sqrt((vrbi + vsat) ** 2 + self.atspo))
        if self.iecrit > 0.0:
            minus = 0.5 * (vrbeff / self.leffe_um - self.ecrneff) * self.iecrit
            plus = 0.5 * (vrbeff / self.leffe_um + self.ecrneff) * self.iecrit
            rmu = (math.sqrt(minus * minus + self.dufctr) + math.sqrt(plus * plus + self.dufctr)
                   - self.uoff)
        else:
            rmu = 0.0
        depletion = max(1.0 - self.df * math.sqrt(pe + vrbeff), self.grpo)
        return flip * self.gf * depletion / (1.0 + rmu) * vrbeff

    def _vsat(self, pe, v1c):
        dfsq, lde = self.dfsq, self.lde
        if self.iecrit <= 0.0:
            if v1c > 0.0:
                tmp = dfsq * (self.vpo - v1c)
                return 2.0 * (1.0 - 2.0 * tmp) * (self.vpo - v1c) / (
                    1.0 - 3.0 * tmp + math.sqrt(1.0 - 1.5 * tmp))
            tmp = 3.0 * dfsq * pe
            return (1.0 - tmp + math.sqrt(1.0 + tmp)) / (4.5 * dfsq)
        a4 = 4.0 * lde * lde / dfsq
        dvar = (dfsq * pe * pe - pe) * a4
        cvar = (-1.0 + 3.0 * dfsq * pe) * a4
        bvar = dfsq * (9.0 / 4.0 + pe / lde) * a4
        avar = 1.5 * dfsq / lde * a4
        asq = avar * avar
        pvar = -bvar
        qvar = avar * cvar - 4.0 * dvar
        rvar = 4.0 * bvar * dvar - cvar * cvar - dvar * asq
        aa = qvar - pvar * pvar * ONE_THIRD
        bb = rvar - pvar * (qvar + 2.0 * aa) / 9.0
        aa3d27 = aa * aa * aa / 27.0
        sd = math.sqrt(0.25 * bb * bb + aa3d27)
        if bb < 0.0:
            rp = -0.5 * bb + sd
            rm = -aa3d27 / rp
        else:
            rm = -0.5 * bb - sd
            rp = -aa3d27 / rm
        yvar = _cube_root(rp) + _cube_root(rm) - pvar * ONE_THIRD
        rvar = math.sqrt(0.25 * asq - bvar + yvar)
        val1 = 0.75 * asq - rvar * rvar - 2.0 * bvar
        val2 = (avar * bvar - 2.0 * cvar - 0.25 * asq * avar) / rvar
        if val1 + val2 > 0.0:
            return -0.25 * avar + 0.5 * (math.sqrt(val1 + val2) + rvar)
        arg2 = val1 - val2
        return -0.25 * avar + 0.5 * (math.sqrt(math.sqrt(arg2 * arg2 + 1.0e-4)) - rvar)

    def current(self, volts):
        """Current from terminal 1 to 2 with terminal 2 and nc at 0 V."""
        ends = self.rc1 + self.rc2
        current = volts / (ends + 1.0 / self.gf)
        for _ in range(50):
            v1 = volts - current * self.rc1          # internal nodes i1 and i2
            v2 = current * self.rc2
            sign = -self.type
            # Irb flows from i2 to i1; nc is at 0 V
            irb = sign * self.body(sign * (v2 - v1), sign * (0.0 - v1), sign * (0.0 - v2))
            update = -irb
            if abs(update - current) <= 1e-14 * abs(update):
                return update
            current = update
        return current


ONE_THIRD = 0.3333333333333333


def _log1pexp(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def _cube_root(x):
    if x > 0.000001:
        return x ** ONE_THIRD
    if x < -0.000001:
        return -((-x) ** ONE_THIRD)
    return 10000.0 * x


def _clip_low(x, lower):
    """CLIPL0p1 of r3_cmc_macros.include."""
    return lower + 0.1 * math.exp(10.0 * (x - lower) - 1.0) if x < lower + 0.1 else x


def _clip_both(x, lower, upper):
    """CLIPB1p0 of r3_cmc_macros.include."""
    if x < lower + 1.0:
        return lower + math.exp(x - lower - 1.0)
    if x > upper - 1.0:
        return upper - math.exp(upper - x - 1.0)
    return x


def _r3_device(library, corner, w_um, l_um, temp_c):
    card = library.rppd
    names, element = _instance(card, library.res[corner],
                               {"w": w_um * MICRON, "l": l_um * MICRON, "b": 0.0, "m": 1.0})
    model = {name: expression(names) for name, expression in card.model}
    p = dict(R3_DEFAULTS)
    p.update(R3_FIXED_DEFAULTS)
    p.update(model)
    p.update(element)
    for name, value in R3_FIXED.items():
        if p.get(name, value) != value:
            raise PassiveError(f"{RPPD}: r3_cmc {name} = {p[name]:g}, which passives.py "
                               f"does not model (it needs {value:g})")
    if p["m"] != 1.0:
        raise PassiveError(f"{RPPD}: r3_cmc m = {p['m']:g}, where passives.py models m = 1")

    # initializeModel and initializeInstance of r3_cmc.va
    scale = (1.0 - 0.01 * p["shrink"]) * p["scale"] * 1.0e6
    tini_k = TABS_NIST2004 + p["tnom"]
    tdev_c = _clip_both(temp_c + p["trise"], p["tminclip"], p["tmaxclip"])
    tdev_k = tdev_c + TABS_NIST2004
    phi_t0 = KB_NIST2004 * tdev_k / QQ_NIST2004
    dt = tdev_k - tini_k
    w, l = p["w"] * scale, p["l"] * scale
    contacts = (p["c1"] > 0) + (p["c2"] > 0)
    weff = (w + p["xw"] + p["nwxw"] / w + p["fdxwinf"] * (1.0 - math.exp(-w / p["fdrw"]))) / (
        1.0 - p["wexw"] * p["wd"] * scale / (l * w))
    leff = l + 0.5 * contacts * (p["xl"] + p["xlw"] / w)
    if weff <= 0 or leff <= 0:
        raise PassiveError(f"{RPPD}: effective size {weff:g} by {leff:g} um is not positive")
    leffe = leff + p["dxlsat"]
    wid, length = (weff, leff) if p["sw_dfgeo"] else (w, l)

    dp = p["dp"] * (1.0 + p["dpw"] / wid ** p["dpwe"]) * (1.0 + p["dpl"] / length ** p["dple"]) * (
        1.0 + p["dpwl"] / wid ** p["dpwe"] / length ** p["dple"]) * (
        1.0 + dt * (p["tc1dp"] + dt * p["tc2dp"]))
    dp = max(dp, 0.1)
    dfmin = math.sqrt(dp) / (dp + 1.0e4)
    df = p["dfinf"] + (p["dfw"] * length + p["dfl"] * wid + p["dfwl"]) / (length * wid)
    if df < dfmin:
        df, dfsq = max(df, 0.0), dfmin * dfmin
    else:
        dfsq = df * df
    vpo = 0.5 / dfsq - dp * 0.5
    ats = p["ats"] / (1.0 + p["atsl"] / leff)
    r0 = p["rsh"] * (leff / weff) * (1.0 - df * math.sqrt(dp))
    rc1 = (p["rc"] + p["rcw"] / w) / p["c1"] if p["rc"] > 0 and p["c1"] > 0 else 0.0
    rc2 = (p["rc"] + p["rcw"] / w) / p["c2"] if p["rc"] > 0 and p["c2"] > 0 else 0.0
    tc1 = p["tc1"] + p["tc1w"] / weff + 0.5 * contacts * (p["tc1l"] + p["tc1wl"] / weff) / leff
    tc2 = p["tc2"] + p["tc2w"] / weff + 0.5 * contacts * (p["tc2l"] + p["tc2wl"] / weff) / leff

    # evaluateStatic without self-heating
    tcr = _clip_low(1.0 + dt * (tc1 + dt * tc2), 0.01)
    tcrc = _clip_low(1.0 + dt * (p["tc1rc"] + dt * p["tc2rc"]), 0.01)
    if p["ecrit"] > 0.0:
        vsat_t = (tdev_k / tini_k) ** p["xvsat"] * tcr if p["sw_vsatt"] else 1.0
        ecorn, ecrit = p["ecorn"] * vsat_t, p["ecrit"] * vsat_t
        ecrneff = math.sqrt(ecorn * ecorn + 4.0 * p["du"] ** 2 * ecrit * ecrit) - 2.0 * p["du"] * ecrit
        dufctr = p["du"] * ecrneff / ecrit
        uoff = math.sqrt(ecrneff * ecrneff / (ecrit * ecrit) + 4.0 * dufctr)
        de, iecrit = ecrit - ecorn, 1.0 / ecrit
    else:
        ecrneff = dufctr = uoff = iecrit = 0.0
        de = 1.0e3
    return R3(type=p["type"], rc1=rc1 * tcrc, rc2=rc2 * tcrc, gf=1.0 / (r0 * tcr), df=df,
              dfsq=dfsq, dp=dp, vpo=vpo, nsteff=p["nst"] * phi_t0, atspo=4.0 * ats * ats,
              lde=min(leffe * de, 1.0e5), leffe_um=leffe, ecrneff=ecrneff, iecrit=iecrit,
              dufctr=dufctr, uoff=uoff, grpo=p["grpo"])


# ----------------------------------------------------------------------------
# cap_cmim
# ----------------------------------------------------------------------------

def cmim_farad(w_um, l_um, cap_corner, temp_c):
    """Small-signal capacitance in F of one cap_cmim at 0 V.

    The instance is drawn w_um by l_um, at cornerCAP.lib's section of
    `cap_corner` and at temp_c.
    """
    w_um, l_um = _check_size(CMIM, w_um, l_um)
    temp_c = _check_temperature(temp_c)
    check_corner(cap_corner)
    return _cmim(LIBRARY, cap_corner, w_um, l_um, temp_c)


def _cmim(library, cap_corner, w_um, l_um, temp_c):
    card = library.cmim
    globals_ = library.cap[cap_corner]
    _, element = _instance(card, globals_, {"w": w_um * MICRON, "l": l_um * MICRON})
    model = dict(CAP_MODEL)
    model.update({name: expression(globals_) for name, expression in card.model})

    width = element["w"] - model["narrow"]
    length = element["l"] - model["short"]
    area = model["cj"] * width * length + model["cjsw"] * 2.0 * (length + width)
    tc1 = element.get("tc1", model["tc1"])
    tc2 = element.get("tc2", model["tc2"])
    dt = temp_c - model["tnom"]
    factor = 1.0 + tc1 * dt + tc2 * dt * dt
    return area * factor * element.get("scale", 1.0) * element.get("m", 1.0)


LIBRARY = load()
