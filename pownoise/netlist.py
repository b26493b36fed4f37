# ----------------------------------------------------------------------------
# netlist.py   Subcircuits of a SPICE netlist and their differences
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$",
                    re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z][\w.]*$")


class NetlistError(ValueError):
    """A netlist that is missing or can't be read line by line."""


@dataclass(frozen=True)
class Device:
    name:   str
    nodes:  tuple
    model:  str
    params: tuple


@dataclass(frozen=True)
class Subcircuit:
    name:    str
    ports:   tuple
    devices: dict


def value(text):
    """A parameter's number, with SPICE's scale letters; other text as it is."""
    match = NUMBER.match(text)
    if not match:
        return text.lower()
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read(path):
    """Every subcircuit of the netlist at `path`, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    # Continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))

    # Subcircuits
    circuits, current = {}, None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current['name']}")
            if len(words) < 2 or words[1] in circuits:
                raise NetlistError(f"{where}: subcircuit without a new name")
            current = {"name": words[1], "ports": tuple(words[2:]), "devices": {}}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != current["name"]:
                raise NetlistError(f"{where}: .ends {words[1]} closes {current['name']}")
            circuits[current["name"]] = Subcircuit(**current)
            current = None
        elif keyword == ".end" and current is None:
            break
        elif current is None:
            raise NetlistError(f"{where}: line outside a subcircuit: {line}")
        else:
            device = _device(words, where)
            if device.name in current["devices"]:
                raise NetlistError(f"{where}: {device.name} given twice")
            current["devices"][device.name] = device

    if current is not None:
        raise NetlistError(f"{path}: {current['name']} has no .ends")
    if not circuits:
        raise NetlistError(f"{path}: no subcircuit")
    return circuits


def _device(words, where):
    name = words[0]
    if not NAME.match(name):
        raise NetlistError(f"{where}: not a device line: {' '.join(words)}")
    positional, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text or key.lower() in params:
                raise NetlistError(f"{where}: bad parameter {word} of {name}")
            params[key.lower()] = value(text)
        elif params:
            raise NetlistError(f"{where}: {word} after the parameters of {name}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{where}: {name} has no nodes or no model")
    return Device(name, tuple(positional[:-1]), positional[-1],
                  tuple(sorted(params.items())))


def differences(expected, actual):
    """What `actual` has other than `expected`, one sentence each."""
    found = []
    if actual.name != expected.name:
        found.append(f"subcircuit {actual.name}, expected {expected.name}")
    if actual.ports != expected.ports:
        found.append(f"ports {' '.join(actual.ports)}, expected {' '.join(expected.ports)}")

    for name in sorted(expected.devices.keys() - actual.devices.keys()):
        found.append(f"{name} missing")
    for name in sorted(actual.devices.keys() - expected.devices.keys()):
        found.append(f"{name} not expected")

    for name in sorted(expected.devices.keys() & actual.devices.keys()):
        want, have = expected.devices[name], actual.devices[name]
        if have.nodes != want.nodes:
            found.append(f"{name} on {' '.join(have.nodes)}, expected {' '.join(want.nodes)}")
        if have.model.lower() != want.model.lower():
            found.append(f"{name} is {have.model}, expected {want.model}")
        if not _same(have.params, want.params):
            found.append(f"{name} has {_params(have)}, expected {_params(want)}")
    return found


def _same(have, want):
    if [key for key, _ in have] != [key for key, _ in want]:
        return False
    for (_, a), (_, b) in zip(have, want):
        if isinstance(a, float) and isinstance(b, float):
            if abs(a - b) > 1e-9 * max(abs(a), abs(b)):
                return False
        elif a != b:
            return False
    return True


def _params(device):
    return " ".join(f"{key}={number:g}" if isinstance(number, float) else f"{key}={number}"
                    for key, number in device.params)
