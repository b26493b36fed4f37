# ----------------------------------------------------------------------------
# check_design.py   design.py's predictions against signed-off figures
# ----------------------------------------------------------------------------

import csv
import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from . import design
from .check_model import pending_reason

PENDING     = Path("signoff/pending")
PENDING_KEY = "pownoise:r2:design"
MEASURED    = Path("tests/fixtures/first_cut_signoff.csv")
DESIGN      = Path("design/first_cut.json")


class CheckError(RuntimeError):
    """Figures, a design or a list of misses that can't be judged."""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    name:      str
    attribute: str      # of design.Prediction
    unit:      str
    kind:      str      # "relative" %, "absolute" in the unit, "db" of a ratio
    limit:     float

    def error(self, predicted, measured):
        if self.kind == "relative":
            return 100 * (predicted - measured) / measured
        if self.kind == "db":
            if predicted <= 0 or measured <= 0:
                return math.inf
            return 20 * math.log10(predicted / measured)
        return predicted - measured

    @property
    def error_unit(self):
        return {"relative": "%", "db": "dB"}.get(self.kind, self.unit)


    def predicted(self, prediction):
        value = getattr(prediction, self.attribute)
        return abs(value) if self.name == "powerup" else value


# Every figure is gated; each was signed off at the corners the fixture holds
FIGURES = {figure.name: figure for figure in (
    Figure("supply",        "supply_ma",        "mA",  "relative", 10.0),
    Figure("crossover",     "crossover_mhz",    "MHz", "relative", 10.0),
    Figure("phase_margin",  "phase_margin_deg", "deg", "absolute", 5.0),
    Figure("loop_gain",     "loop_gain_10hz",   "",    "db",       3.0),
    Figure("swing_high",    "swing_high_v",     "V",   "absolute", 0.1),
    Figure("swing_low",     "swing_low_v",      "V",   "absolute", 0.1),
    Figure("powerup",       "offset_mv",        "mV",  "absolute", 0.5),
    Figure("offset_mean",   "offset_mv",        "mV",  "absolute", 0.5),
    Figure("offset_3sigma", "sigma3_mv",        "mV",  "relative", 30.0),
)}

CORNER_ORDER = tuple(design.CORNERS)

# Printed beside them, with no limit of this check
SHOWN = {"transimpedance": ("zt_kohm", "kOhm"), "bandwidth": ("f3db_khz", "kHz")}


def read_measured(path):
    """{(figure, corner): value} of a figure file; a bad line fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"signed-off figures {path} missing")
    values = {}
    known = set(FIGURES) | set(SHOWN)
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["figure", "corner", "value", "unit"]:
        raise CheckError(f"{path}: the first line must be figure,corner,value,unit")
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != 4:
            raise CheckError(f"{path}: line {number} has {len(row)} fields, not 4")
        name, where, text, _ = row
        if name not in known:
            raise CheckError(f"{path}: line {number} names an unknown figure {name!r}")
        design.corner(where)
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"{path}: line {number} value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: line {number} value {text!r} is not finite")
        if (name, where) in values:
            raise CheckError(f"{path}: {name} at {where} is there twice")
        values[name, where] = value
    absent = [name for name in FIGURES if not any(key[0] == name for key in values)]
    if absent:
        raise CheckError(f"{path} holds no {', '.join(absent)}")
    return values


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

# [miss crossover ff_low_cold +12.3%]
LISTED = re.compile(r"\[\s*miss\b([^\]\[]*)\]?", re.IGNORECASE)
ENTRY = re.compile(r"^\[miss (\w+) (\w+) [+-]\d+(?:\.\d+)?(%|dB|mV|V|deg)\]$")
LISTED_FORM = "[miss crossover ff_low_cold +12.3%]"


def parse_listed(reason):
    """{(figure, corner)} of a reason's listed misses; a garbled entry fails."""
    listed = set()
    for match in LISTED.finditer(reason):
        whole = match.group(0)
        entry = ENTRY.match(whole)
        if entry is None or entry.group(1) not in FIGURES or entry.group(2) not in \
                design.CORNERS:
            raise CheckError(f"listed miss {whole!r} is garbled; the form is {LISTED_FORM}")
        key = (entry.group(1), entry.group(2))
        if key in listed:
            raise CheckError(f"listed miss {whole!r} is listed twice")
        listed.add(key)
    return listed


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass
class Entry:
    figure:    Figure
    corner:    str
    predicted: float
    measured:  float

    @property
    def error(self):
        return self.figure.error(self.predicted, self.measured)

    @property
    def miss(self):
        return not abs(self.error) <= self.figure.limit

    def listed_text(self):
        return (f"[miss {self.figure.name} {self.corner} {self.error:+.1f}"
                f"{self.figure.error_unit or 'x'}]")


def compare(predictions, measured):
    """One entry for every gated figure the fixture holds."""
    by_corner = {prediction.corner: prediction for prediction in predictions}
    entries = []
    for name, figure in FIGURES.items():
        for where in CORNER_ORDER:
            if (name, where) not in measured:
                continue
            if where not in by_corner:
                raise CheckError(f"no prediction at {where} for {name}")
            entries.append(Entry(figure, where, figure.predicted(by_corner[where]),
                                 measured[name, where]))
    return entries


def judge(entries, listed):
    """(failures, listed misses, healed listings)."""
    failures, kept, healed = [], [], []
    present = {(entry.figure.name, entry.corner) for entry in entries}
    unknown = sorted(listed - present)
    if unknown:
        failures.append("listed misses with no signed-off figure: "
                        + ", ".join(f"{name} {where}" for name, where in unknown))
    for entry in entries:
        key = (entry.figure.name, entry.corner)
        if entry.miss and key in listed:
            kept.append(entry)
        elif entry.miss:
            failures.append(f"{entry.figure.name} at {entry.corner}: predicted "
                            f"{entry.predicted:.4g}, signed off {entry.measured:.4g}, "
                            f"{entry.error:+.2f} {entry.figure.error_unit} against "
                            f"{entry.figure.limit:g}")
        elif key in listed:
            healed.append(entry)
    return failures, kept, healed


def table(entries, predictions, measured):
    rows = [f"{'figure':<14} {'corner':<13} {'predicted':>10} {'signed off':>11} "
            f"{'error':>8} {'limit':>6} {'unit':<4}  result"]
    for entry in entries:
        figure = entry.figure
        rows.append(f"{figure.name:<14} {entry.corner:<13} {entry.predicted:>10.4g} "
                    f"{entry.measured:>11.4g} {entry.error:>+8.2f} {figure.limit:>6g} "
                    f"{figure.error_unit:<4}  {'MISS' if entry.miss else 'ok'}")
    by_corner = {prediction.corner: prediction for prediction in predictions}
    for name, (attribute, _) in SHOWN.items():
        for where in CORNER_ORDER:
            if (name, where) in measured and where in by_corner:
                value = measured[name, where]
                predicted = getattr(by_corner[where], attribute)
                rows.append(f"{name:<14} {where:<13} {predicted:>10.4g} {value:>11.4g} "
                            f"{100 * (predicted - value) / value:>+8.2f} {'':>6} "
                            f"{'%':<4}  shown")
    return "\n".join(rows)


# ----------------------------------------------------------------------------
# Signed-off figures of a sign-off run
# ----------------------------------------------------------------------------

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def _printed(path, name):
    """The last value printed as `name = value` or `name=value` in a log."""
    pattern = re.compile(rf"(?<![\w.]){name}\s*=\s*{NUMBER}(?![\w.])")
    found = [float(match.group(1)) for line in Path(path).read_text().splitlines()
             for match in pattern.finditer(line)]
    if not found:
        raise CheckError(f"{path} prints no {name}")
    return found[-1]


def collect(spec, swing_logs):
    """Figure rows from a sign-off run's spec folder and `signoff sim` swing logs."""
    spec, swing_logs = Path(spec), Path(swing_logs)
    rows = []
    values = spec / "values.csv"
    if not values.is_file():
        raise CheckError(f"{values} missing; run signoff first")
    with values.open() as stream:
        spread = {}
        for row in csv.DictReader(stream):
            where = row["where"]
            if row["row"] == "supply_current":
                rows.append(("supply", where, float(row["value"]), "mA"))
            elif row["row"] == "phase_margin":
                rows.append(("phase_margin", where, float(row["value"]), "deg"))
            elif row["row"] == "powerup":
                rows.append(("powerup", where, float(row["value"]), "mV"))
            elif row["row"] == "transimpedance":
                rows.append(("transimpedance", where, float(row["value"]), "kOhm"))
            elif row["row"] == "bandwidth":
                rows.append(("bandwidth", where, float(row["value"]), "kHz"))
            elif row["row"] in ("offset_3sigma", "offset_3sigma_corners"):
                spread.setdefault(where.split(",")[0], []).append(float(row["value"]))
    for where, bounds in spread.items():
        if len(bounds) != 2:
            raise CheckError(f"{values}: offset at {where} has {len(bounds)} bounds, not 2")
        rows.append(("offset_mean", where, (max(bounds) + min(bounds)) / 2, "mV"))
        rows.append(("offset_3sigma", where, (max(bounds) - min(bounds)) / 2, "mV"))
    for where in design.CORNERS:
        log = spec / "loop" / where / "run.log"
        if not log.is_file():
            raise CheckError(f"{log} missing")
        rows.append(("loop_gain", where, _printed(log, "gain_10hz"), ""))
        rows.append(("crossover", where, _printed(log, "ugf"), "MHz"))
        swing = swing_logs / f"{where}.log"
        if not swing.is_file():
            raise CheckError(f"{swing} missing")
        rows.append(("swing_high", where, _printed(swing, "high"), "V"))
        rows.append(("swing_low", where, _printed(swing, "low"), "V"))
    return rows


def write_measured(rows, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Signed-off figures of the first cut, collected by `{command}`",
             "figure,corner,value,unit"]
    lines += [f"{name},{where},{value:.6g},{unit}" for name, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--design", type=Path, default=DESIGN,
                        help="design file whose figures were signed off "
                             "(default: %(default)s)")
    parser.add_argument("--measured", type=Path, default=MEASURED,
                        help="signed-off figures (default: %(default)s)")
    parser.add_argument("--tables", type=Path, default=design.tables.TABLES,
                        help="folder of the device tables (default: %(default)s)")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help=f"pending list whose row {PENDING_KEY} lists the known misses "
                             "(default: %(default)s)")
    parser.add_argument("--collect", type=Path, metavar="SPEC",
                        help="write --measured from a sign-off run's spec folder instead")
    parser.add_argument("--swing-logs", type=Path, metavar="DIR",
                        help="with --collect, the folder of `signoff sim` swing logs, "
                             "one CORNER.log each")


def run(args):
    if args.collect is not None:
        if args.swing_logs is None:
            raise CheckError("--collect needs --swing-logs")
        command = "pownoise " + " ".join(shlex.quote(word) for word in args.argv)
        rows = collect(args.collect, args.swing_logs)
        print(f"check-design: wrote {write_measured(rows, args.measured, command)}, "
              f"{len(rows)} figures")
        return 0

    measured = read_measured(args.measured)
    listed = parse_listed(pending_reason(args.pending, PENDING_KEY))
    data = design.read(args.design)
    corners = sorted({where for _, where in measured}, key=list(design.CORNERS).index)
    surfaces = design.Surfaces(args.tables)
    predictions = design.predict_all(data, surfaces, corners)
    entries = compare(predictions, measured)
    failures, kept, healed = judge(entries, listed)

    print(table(entries, predictions, measured))
    for entry in kept:
        print(f"check-design: listed miss {entry.listed_text()}")
    for entry in healed:
        print(f"check-design: listed miss {entry.figure.name} {entry.corner} is now "
              f"{entry.error:+.2f} {entry.figure.error_unit}, within "
              f"{entry.figure.limit:g}; take it off {PENDING_KEY}")
    for failure in failures:
        print(f"check-design: {failure}")
    if failures:
        print(f"check-design: FAIL, {len(failures)} of {len(entries)} comparisons")
        return 1
    print(f"check-design: PASS, {len(entries)} comparisons, {len(kept)} listed misses")
    return 0
