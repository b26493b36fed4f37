# ----------------------------------------------------------------------------
# check_model.py   Noise model against the bare pair bench
# ----------------------------------------------------------------------------
"""The noise model and ngspice runs of the pair bench are compared on the
amplifier's own input-referred noise over a fixed grid at tt, with the
pair's bulk on its source and, at some points, with its well at vdd. A point
more than LIMIT_DB off fails unless signoff/pending lists it as a miss, and
the grid fails when no point has a modelled flicker part FLICKER_MARGIN_DB
above its thermal part at 50 kHz.
"""

import csv
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import flicker, model, pair_bench, plots, spice, tables

LIMIT_DB          = 2.0
FLICKER_MARGIN_DB = 6.0
CORNER            = "tt"
PENDING           = Path("signoff/pending")
PENDING_KEY       = "pownoise:r1:model_vs_pair"
WORK              = Path("build/check-model")
FIGURE            = Path("doc/figures/model_vs_spice.png")
FIGURE_COMMAND    = "make model-figure"

# Frequencies, by the names of the bench's figures and of the listed misses
FREQUENCIES = (("in_50k", 50e3, "50kHz"), ("in_500k", 500e3, "500kHz"),
               ("in_5meg", 5e6, "5MHz"))


class CheckError(RuntimeError):
    """A grid, a run or a list of misses that can't be judged."""


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Length:
    """One pair length with its currents and the loads sized for them."""
    l_um:        float
    currents_ua: tuple
    mirror:      tuple    # (W, L) in um
    tail:        tuple    # (W, L) in um


WIDTHS_UM = (2.0, 3.0, 5.0, 8.0, 12.0)

# The currents of each length keep the pair's gm/ID from about 8 to 19 1/V
# over every width, inside the flicker fit's span. The mirror and the tail
# have fixed sizes per length that keep them inside it too.
LENGTHS = (
    Length(0.4, (1.6, 2.1, 2.7, 3.5),     mirror=(6.0, 2.0), tail=(20.0, 2.0)),
    Length(1.0, (0.62, 0.8, 1.05, 1.35),  mirror=(3.0, 2.0), tail=(8.0, 2.0)),
    Length(4.0, (0.18, 0.23, 0.3, 0.39),  mirror=(2.0, 2.0), tail=(2.5, 2.0)),
)


# Large pairs, whose C_GG is from a tenth of the input capacitance to over
# twice C_DUT, so that the comparison sees the gate capacitance and the tail.
# Their mirror and tail keep gm/ID near 10 1/V.
LARGE_PAIRS = (
    # W (um)   L (um)  I (uA)   mirror W/L     tail W/L
    (400.0,    1.0,    54.0,    (80.0,  2.0),  (245.0, 1.0)),
    (1000.0,   2.0,    64.0,    (95.0,  2.0),  (291.0, 1.0)),
    (2000.0,   4.0,    122.0,   (181.0, 2.0),  (557.0, 1.0)),
    (3000.0,   4.0,    92.0,    (136.0, 2.0),  (420.0, 1.0)),
)


# Pairs where the model puts its least noise at 50 kHz for 100, 300 and 700 uA
# a side (R_F = 100 kOhm, tt, L from 0.4 um up), deep in weak inversion. They
# show how far the model holds where a search goes.
OPTIMA = (
    # W (um)   L (um)  I (uA)   mirror W/L      tail W/L
    (7506.0,   0.4,    100.0,   (148.0,  2.0),  (456.0,  1.0)),
    (9777.0,   0.4,    300.0,   (445.0,  2.0),  (1369.0, 1.0)),
    (11429.0,  0.4,    700.0,   (1038.0, 2.0),  (3194.0, 1.0)),
)

# The optima of the model before it held the substrate resistances and the
# gate's own noise, where it read up to 5 dB low. They stay as cases.
EARLIER_OPTIMA = (
    # W (um)   L (um)  I (uA)   mirror W/L      tail W/L
    (8496.0,   0.4,    100.0,   (148.0,  2.0),  (456.0,  1.0)),
    (12696.0,  0.4,    300.0,   (445.0,  2.0),  (1369.0, 1.0)),
    (17507.0,  0.4,    700.0,   (1038.0, 2.0),  (3194.0, 1.0)),
)


# The mirror's own variables, two lengths and gm/ID of 3, 6, 10 and 25 1/V,
# at a mid-size pair and at pownoise size's optimum of the block's case, with
# the pair's well at vdd. Each mirror width carries the pair's current at its
# gm/ID in the tt table at |V_DS| = 1 V (tests/test_check_model.py).
MIRROR_GM_ID = (3.0, 6.0, 10.0, 25.0)
MIRROR_PAIRS = (
    # W (um)   L (um)   I (uA)  tail W/L       {mirror L: widths at MIRROR_GM_ID}
    (100.0,    1.0,     10.0,   (14.0,  2.0),  {2.0: (0.8, 3.98, 14.84, 461.24),
                                                8.0: (3.31, 17.08, 65.17, 2377.41)}),
    (5668.64,  0.6011,  87.46,  (122.4, 2.0),  {2.0: (7.01, 34.78, 129.75, 4034.04),
                                                8.0: (28.94, 149.37, 570.0, 20792.83)}),
)
MIRRORS = tuple(
    (width, l_um, current, (mirror_w, mirror_l), tail, (mirror_l, gm_id))
    for width, l_um, current, tail, widths in MIRROR_PAIRS
    for mirror_l, row in widths.items()
    for mirror_w, gm_id in zip(row, MIRROR_GM_ID))


# Points run again with the pair's well at vdd, as in the block, so that the
# model reads the pair at its own V_SB: one small pair per length, at the
# third of its four currents, then the large pairs and the present optima
WELL_AT_VDD = (
    *((5.0, length.l_um, length.currents_ua[2], length.mirror, length.tail)
      for length in LENGTHS),
    *LARGE_PAIRS,
    *OPTIMA,
)


@dataclass(frozen=True)
class Point:
    w_um: float
    l_um: float
    i_ua: float
    design: model.Design
    well_at_vdd: bool = False
    mirror: tuple = None      # (L, gm/ID) of a point of MIRRORS

    @property
    def label(self):
        mirror = f" mirror={self.mirror[0]:g}um/{self.mirror[1]:g}" if self.mirror else ""
        well = " well=vdd" if self.well_at_vdd else ""
        return f"W={self.w_um:g}um L={self.l_um:g}um I={self.i_ua:g}uA{mirror}{well}"

    @property
    def key(self):
        return (self.w_um, self.l_um, self.i_ua, self.mirror, self.well_at_vdd)


def grid(lengths=LENGTHS, widths=WIDTHS_UM, large=LARGE_PAIRS,
         optima=(*OPTIMA, *EARLIER_OPTIMA), well=WELL_AT_VDD, mirrors=MIRRORS):
    """Every point of the grid, length first, then current, then width, and
    the large pairs and the optima after them, each with the pair's bulk on
    its source. The points with the pair's well at vdd come last, the
    mirror's variables at the end."""
    points = []
    for length in lengths:
        for current in length.currents_ua:
            for width in widths:
                points.append(point(width, length.l_um, current, length.mirror, length.tail))
    for width, l_um, current, mirror, tail in (*large, *optima):
        points.append(point(width, l_um, current, mirror, tail))
    for width, l_um, current, mirror, tail in well:
        points.append(point(width, l_um, current, mirror, tail, well_at_vdd=True))
    for width, l_um, current, mirror, tail, variables in mirrors:
        points.append(point(width, l_um, current, mirror, tail, well_at_vdd=True,
                            variables=variables))
    return points


def point(width, l_um, current, mirror, tail, well_at_vdd=False, variables=None):
    design = model.Design(pair_w_um=width, pair_l_um=l_um, pair_i_a=current * 1e-6,
                          mirror_w_um=mirror[0], mirror_l_um=mirror[1],
                          tail_w_um=tail[0], tail_l_um=tail[1],
                          pair_well_at_vdd=well_at_vdd)
    return Point(width, l_um, current, design, well_at_vdd, variables)


def stacked(points):
    """One Design whose fields are arrays over `points`."""
    names = ("pair_w_um", "pair_l_um", "pair_i_a", "mirror_w_um", "mirror_l_um",
             "tail_w_um", "tail_l_um", "r_f_ohm", "c_f_f", "c_dut_f", "r_dut_ohm",
             "vdd_v", "vref_v")
    arrays = {name: np.array([float(getattr(point.design, name))
                              for point in points])[:, None] for name in names}
    arrays["pair_well_at_vdd"] = np.array([bool(point.design.pair_well_at_vdd)
                                           for point in points])[:, None]
    return model.Design(**arrays)


# ----------------------------------------------------------------------------
# Model and bench
# ----------------------------------------------------------------------------

@dataclass
class Predicted:
    """The model over the grid; [point, frequency] unless said."""
    amplifier_pa:  np.ndarray
    total_pa:      np.ndarray
    rf_a2_hz:      np.ndarray
    flicker_db:    np.ndarray   # [point], flicker over thermal at 50 kHz
    gm_id:         np.ndarray   # [point], pair
    vsb_v:         np.ndarray   # [point], pair
    outside:       list         # [point], roles outside the fit's span


def predict(noise_model, points):
    freq = np.array([freq for _, freq, _ in FREQUENCIES])
    noise = noise_model.noise(stacked(points), freq[None, :])
    if not np.all(noise.in_tables):
        missing = [points[index].label for index in np.flatnonzero(~noise.in_tables.all(axis=1))]
        raise CheckError(f"the model's tables do not reach {', '.join(missing)}")

    at_50k = [name for name, _, _ in FREQUENCIES].index("in_50k")
    flick = sum(noise.parts_flicker.values())[:, at_50k]
    therm = sum(noise.parts_thermal.values())[:, at_50k]
    outside = []
    for index in range(len(points)):
        roles = [role for role, device in (("pair", "M1"), ("mirror", "ML1"), ("tail", "MT"))
                 if not bool(np.ravel(noise.op[device].in_span)[index])]
        outside.append(roles)
    with np.errstate(divide="ignore"):
        flicker_db = 10 * np.log10(flick / therm)
    return Predicted(model.pa_rthz(noise.amplifier_a2_hz), model.pa_rthz(noise.total_a2_hz),
                     noise.rf_a2_hz, flicker_db, np.ravel(noise.op["M1"].gm_id),
                     np.ravel(noise.op["M1"].vsb_v), outside)


def jobs(points, work, corner=CORNER, sweep=False):
    work = Path(work)
    figures = pair_bench.figures()
    made = []
    for index, point in enumerate(points):
        folder = work / f"point_{index:03d}"
        if folder.exists():
            for child in folder.iterdir():
                if child.is_file():
                    child.unlink()
        made.append(spice.Job(pair_bench.deck(point.design, corner, sweep=sweep,
                                              title=point.label),
                              figures, folder, name=f"pair bench {point.label}"))
    return made


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Compared:
    """One point at one frequency; noise in pA/rtHz."""
    point:        Point
    freq:         str
    model_pa:     float
    spice_pa:     float
    model_total:  float
    spice_total:  float

    @property
    def diff_db(self):
        """Model over ngspice, in dB."""
        return difference_db(self.model_pa, self.spice_pa)

    @property
    def miss(self):
        return misses(self.diff_db)

    @property
    def key(self):
        return (*self.point.key, self.freq)


def difference_db(model_pa, spice_pa):
    if not (model_pa > 0 and spice_pa > 0 and math.isfinite(model_pa)
            and math.isfinite(spice_pa)):
        raise CheckError(f"noise figures {model_pa!r} and {spice_pa!r} pA/rtHz "
                         "can't be compared")
    return 20 * math.log10(model_pa / spice_pa)


def misses(diff_db, limit_db=LIMIT_DB):
    return abs(diff_db) > limit_db


def flicker_bound(flicker_db, margin_db=FLICKER_MARGIN_DB):
    """True when some point's flicker part is `margin_db` or more above its thermal part.

    A point without flicker has -inf dB; NaN or +inf can't be judged.
    """
    values = np.asarray(flicker_db, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)) or np.any(values == np.inf):
        raise CheckError("no flicker-to-thermal figure to judge, or one that is not a number")
    return bool(np.max(values) >= margin_db)


def worst(compared):
    """The entry of largest |difference|; the first of equals."""
    if not compared:
        raise CheckError("no point to judge")
    best = compared[0]
    for entry in compared[1:]:
        if abs(entry.diff_db) > abs(best.diff_db):
            best = entry
    return best


def compare(points, predicted, printed):
    """Compared entries over the grid, point by point."""
    if len(printed) != len(points):
        raise CheckError(f"{len(printed)} bench runs for {len(points)} points")
    rf_pa2 = predicted.rf_a2_hz * 1e24
    entries = []
    for index, (point, figures) in enumerate(zip(points, printed)):
        for column, (name, _, label) in enumerate(FREQUENCIES):
            if name not in figures:
                raise CheckError(f"{point.label}: the bench printed no {name}")
            spice_pa = float(figures[name])
            entries.append(Compared(
                point, label, float(predicted.amplifier_pa[index, column]), spice_pa,
                float(predicted.total_pa[index, column]),
                math.sqrt(spice_pa**2 + float(rf_pa2[index, column]))))
    return entries


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

# [miss W=2um L=0.4um I=1.6uA f=5MHz +2.31dB] with the pair's bulk on its
# source, [miss W=400um L=1um I=54uA well=vdd f=5MHz +2.31dB] with its well
# at vdd, inside the row's reason
LISTED = re.compile(r"\[\s*miss\b([^\]\[]*)\]?", re.IGNORECASE)
LISTED_BODY = re.compile(
    r"^ W=(\d+(?:\.\d+)?)um L=(\d+(?:\.\d+)?)um I=(\d+(?:\.\d+)?)uA"
    r"(?: mirror=(\d+(?:\.\d+)?)um/(\d+(?:\.\d+)?))?( well=vdd)? "
    r"f=(50kHz|500kHz|5MHz) ([+-]\d+\.\d\d)dB$")
LISTED_FORMS = ("[miss W=2um L=0.4um I=1.6uA f=5MHz +2.31dB], "
                "[miss W=400um L=1um I=54uA well=vdd f=5MHz +2.31dB] or "
                "[miss W=100um L=1um I=10uA mirror=8um/25 well=vdd f=5MHz +2.31dB]")


@dataclass(frozen=True)
class Listed:
    w_um:        float
    l_um:        float
    i_ua:        float
    well_at_vdd: bool
    freq:        str
    diff_db:     float
    mirror:      tuple = None

    def key(self):
        return (self.w_um, self.l_um, self.i_ua, self.mirror, self.well_at_vdd, self.freq)

    def text(self):
        mirror = f" mirror={self.mirror[0]:g}um/{self.mirror[1]:g}" if self.mirror else ""
        well = " well=vdd" if self.well_at_vdd else ""
        return (f"[miss W={self.w_um:g}um L={self.l_um:g}um I={self.i_ua:g}uA{mirror}{well} "
                f"f={self.freq} {self.diff_db:+.2f}dB]")


def listed_form(entry):
    """The listed form of a compared entry, for the pending row."""
    return Listed(entry.point.w_um, entry.point.l_um, entry.point.i_ua,
                  entry.point.well_at_vdd, entry.freq, round(entry.diff_db, 2),
                  entry.point.mirror).text()


def parse_listed(reason):
    """Listed misses of a reason; a garbled or repeated entry raises CheckError."""
    found = {}
    for match in LISTED.finditer(reason):
        whole = match.group(0)
        body = (LISTED_BODY.match(match.group(1))
                if whole.startswith("[miss ") and whole.endswith("]") else None)
        if body is None:
            raise CheckError(f"listed miss {whole!r} is garbled; the form is "
                             f"{LISTED_FORMS}")
        mirror = ((float(body.group(4)), float(body.group(5)))
                  if body.group(4) is not None else None)
        entry = Listed(float(body.group(1)), float(body.group(2)), float(body.group(3)),
                       body.group(6) is not None, body.group(7), float(body.group(8)),
                       mirror)
        if entry.key() in found:
            raise CheckError(f"listed miss {whole!r} is listed twice")
        found[entry.key()] = entry
    return found


def pending_reason(path=PENDING, key=PENDING_KEY):
    """Reason of the row `key` in the pending list, or "" when there is none."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pending list {path} missing")
    reason = ""
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if parts[0] == key:
            if reason:
                raise CheckError(f"{path}:{number}: row {key} is there twice")
            if len(parts) < 2:
                raise CheckError(f"{path}:{number}: row {key} has no reason")
            reason = parts[1]
    return reason


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

@dataclass
class Verdict:
    failures: list
    listed:   list      # entries that miss and are listed
    healed:   list      # listed entries that no longer miss

    @property
    def passed(self):
        return not self.failures


def judge(entries, listed, flicker_db):
    """Failures, listed misses and healed listings of the compared grid."""
    failures, kept, healed = [], [], []
    by_key = {entry.key: entry for entry in entries}
    unknown = [item.text() for key, item in listed.items() if key not in by_key]
    if unknown:
        failures.append(f"listed misses not on the grid: {', '.join(unknown)}")

    unlisted = []
    for key, entry in by_key.items():
        if entry.miss:
            (kept if key in listed else unlisted).append(entry)
        elif key in listed:
            healed.append((listed[key], entry))
    if unlisted:
        failures.append(f"{len(unlisted)} of {len(entries)} comparisons more than "
                        f"{LIMIT_DB:g} dB off and not listed: "
                        + ", ".join(f"{entry.point.label} at {entry.freq} "
                                    f"{entry.diff_db:+.2f} dB" for entry in unlisted))
    if not flicker_bound(flicker_db):
        failures.append(f"no grid point has a modelled flicker part {FLICKER_MARGIN_DB:g} dB "
                        f"above its thermal part at 50 kHz (highest "
                        f"{float(np.max(flicker_db)):+.2f} dB)")
    return Verdict(failures, kept, healed)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

HEADER = (f"{'W':>5} {'L':>4} {'I':>5} {'well':>4} {'gm/ID':>6} {'bench':>6} {'V_SB':>5} "
          f"{'bench':>5} {'I_M1':>7} {'f':>6} {'model':>8} {'ngspice':>8} {'diff':>6} "
          f"{'tot.mod':>8} {'tot.ngs':>8} {'fl-th':>6} {'span':<8} result")
UNITS = (f"{'um':>5} {'um':>4} {'uA':>5} {'':>4} {'1/V':>6} {'1/V':>6} {'V':>5} "
         f"{'V':>5} {'uA':>7} {'':>6} {'pA/rtHz':>8} {'pA/rtHz':>8} {'dB':>6} "
         f"{'pA/rtHz':>8} {'pA/rtHz':>8} {'dB':>6}")


def rows(points, predicted, printed, entries, listed):
    lines = [HEADER, UNITS]
    count = len(FREQUENCIES)
    for index, point in enumerate(points):
        figures = printed[index]
        bench_gm_id = figures["gm_m1"] / figures["id_m1"]
        span = ",".join(predicted.outside[index]) or "in"
        well = "vdd" if point.well_at_vdd else "src"
        for column in range(count):
            entry = entries[index * count + column]
            result = ("miss, listed" if entry.miss and entry.key in listed
                      else "MISS" if entry.miss else "ok")
            head = (f"{point.w_um:5g} {point.l_um:4g} {point.i_ua:5g} {well:>4} "
                    f"{predicted.gm_id[index]:6.2f} {bench_gm_id:6.2f} "
                    f"{predicted.vsb_v[index]:5.3f} {figures['vsb_m1']:5.3f} "
                    f"{figures['id_m1'] * 1e6:7.3f}")
            tail = f"{predicted.flicker_db[index]:+6.1f} {span:<8}"
            if column:
                head, tail = " " * len(head), " " * len(tail)
            lines.append(f"{head} {entry.freq:>6} {entry.model_pa:8.4f} {entry.spice_pa:8.4f} "
                         f"{entry.diff_db:+6.2f} {entry.model_total:8.4f} "
                         f"{entry.spice_total:8.4f} {tail} {result}")
    return lines


def write_csv(path, entries, predicted, points, printed):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    count = len(FREQUENCIES)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["w_um", "l_um", "i_ua", "mirror", "well", "freq", "model_pa",
                         "spice_pa",
                         "diff_db", "model_total_pa", "spice_total_pa", "flicker_db_50k",
                         "gm_id", "bench_gm_id", "vsb_v", "bench_vsb_v", "bench_vsg_m1_v",
                         "bench_id_m1_ua", "bench_id_m2_ua", "bench_vsd_m1_v",
                         "bench_vsd_mt_v", "outside"])
        for position, entry in enumerate(entries):
            index = position // count
            figures = printed[index]
            mirror = entry.point.mirror
            writer.writerow([entry.point.w_um, entry.point.l_um, entry.point.i_ua,
                             f"{mirror[0]:g}um/{mirror[1]:g}" if mirror else "",
                             "vdd" if entry.point.well_at_vdd else "source", entry.freq,
                             f"{entry.model_pa:.6g}", f"{entry.spice_pa:.6g}",
                             f"{entry.diff_db:.4f}", f"{entry.model_total:.6g}",
                             f"{entry.spice_total:.6g}", f"{predicted.flicker_db[index]:.3f}",
                             f"{predicted.gm_id[index]:.4f}",
                             f"{figures['gm_m1'] / figures['id_m1']:.4f}",
                             f"{predicted.vsb_v[index]:.4f}", f"{figures['vsb_m1']:.4f}",
                             f"{figures['vsg_m1']:.4f}",
                             f"{figures['id_m1'] * 1e6:.5g}", f"{figures['id_m2'] * 1e6:.5g}",
                             f"{figures['vsd_m1']:.4f}", f"{figures['vsd_mt']:.4f}",
                             " ".join(predicted.outside[index])])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--tables", type=Path, default=tables.TABLES,
                        help="folder of the .npz tables (default: %(default)s)")
    parser.add_argument("--fit", type=Path, default=flicker.FIT,
                        help="flicker fit, JSON (default: %(default)s)")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="pending list whose row " + PENDING_KEY + " lists the known "
                             "misses (default: %(default)s)")
    parser.add_argument("--work", type=Path, default=WORK,
                        help="folder of the ngspice run folders (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs at once (default: the machine's cores, "
                             "%(default)s)")
    parser.add_argument("--ngspice", default="ngspice",
                        help="ngspice executable (default: %(default)s)")


def _executor(args):
    if args.workers < 1:
        raise CheckError(f"--workers {args.workers} is below 1")
    return ThreadPoolExecutor(max_workers=args.workers)


def run(args):
    """Compare the grid, print every point and the verdict; 1 on failure."""
    start = time.monotonic()
    listed = parse_listed(pending_reason(args.pending))
    points = grid()
    try:
        noise_model = model.Model(CORNER, args.tables, args.fit)
        predicted = predict(noise_model, points)
    except (model.ModelError, tables.TableError, flicker.FlickerError) as error:
        raise CheckError(f"model: {error}") from None

    wells = sum(point.well_at_vdd for point in points)
    print(f"check-model: {len(points)} grid points at {CORNER}, {len(points) - wells} with "
          f"the pair's bulk on its source and {wells} with its well at vdd, "
          f"{len(FREQUENCIES)} frequencies, {args.workers} ngspice runs at once")
    with _executor(args) as executor:
        printed = spice.run_many(jobs(points, args.work), executor=executor,
                                 ngspice=args.ngspice)
    entries = compare(points, predicted, printed)
    verdict = judge(entries, listed, predicted.flicker_db)

    print("Amplifier noise referred to the input, model against ngspice (R_F noiseless); "
          "well is where the pair's bulk sits, on its source (src) or on vdd; V_SB is the "
          "pair's, in the model and the bench; diff is model over ngspice; totals add "
          "4kT/R_F; fl-th is the model's flicker part over its thermal part at 50 kHz; "
          "span names the devices outside the flicker fit's gm/ID span")
    for line in rows(points, predicted, printed, entries, listed):
        print(line)
    write_csv(args.work / "results.csv", entries, predicted, points, printed)

    print()
    for _, _, label in FREQUENCIES:
        entry = worst([each for each in entries if each.freq == label])
        print(f"check-model: worst at {label:>6}: {entry.diff_db:+.2f} dB at {entry.point.label}")
    if wells:
        for _, _, label in FREQUENCIES:
            entry = worst([each for each in entries
                           if each.freq == label and each.point.well_at_vdd])
            print(f"check-model: worst at {label:>6} with the well at vdd: "
                  f"{entry.diff_db:+.2f} dB at {entry.point.label}")
    best = int(np.argmax(predicted.flicker_db))
    print(f"check-model: most flicker-bound point {points[best].label}, flicker "
          f"{predicted.flicker_db[best]:+.2f} dB over thermal at 50 kHz")
    for entry in verdict.listed:
        print(f"check-model: listed miss {listed_form(entry)}")
    for item, entry in verdict.healed:
        print(f"check-model: listed miss {item.text()} is now {entry.diff_db:+.2f} dB, "
              f"within {LIMIT_DB:g} dB; take it off {PENDING_KEY}")
    print(f"check-model: {len(entries)} comparisons in {time.monotonic() - start:.1f} s")

    if verdict.passed:
        print(f"check-model: PASS, every point within {LIMIT_DB:g} dB or listed")
        return 0
    for failure in verdict.failures:
        print(f"check-model: FAIL, {failure}")
    return 1


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def shown(predicted):
    """Indices of the most flicker-bound point, the one nearest an even split of
    flicker and thermal noise at 50 kHz, and the most thermal-bound one."""
    values = np.asarray(predicted.flicker_db, dtype=float)
    return (int(np.argmax(values)), int(np.argmin(np.abs(values))), int(np.argmin(values)))


def draw(args):
    """Model against the bench's sweep at three grid points, as one PNG."""
    pyplot = plots.pyplot()
    points = grid()
    try:
        noise_model = model.Model(CORNER, args.tables, args.fit)
        predicted = predict(noise_model, points)
    except (model.ModelError, tables.TableError, flicker.FlickerError) as error:
        raise CheckError(f"model: {error}") from None
    chosen = [points[index] for index in shown(predicted)]
    kinds = ("flicker-bound", "mixed", "thermal-bound")

    with _executor(args) as executor:
        made = jobs(chosen, args.work / "figure", sweep=True)
        spice.run_many(made, executor=executor, ngspice=args.ngspice)
    count = pair_bench.sweep_points()
    spectra = [spice.read_columns(job.folder / pair_bench.SWEEP_FILE,
                                  ["frequency", pair_bench.SWEEP_COLUMN], count)
               for job in made]

    figure, axes = pyplot.subplots(figsize=(8, 5.2))
    colours = ("tab:red", "tab:purple", "tab:blue")
    for point, kind, spectrum, colour in zip(chosen, kinds, spectra, colours):
        freq = spectrum["frequency"]
        noise = noise_model.noise(stacked([point]), freq[None, :])
        axes.loglog(freq, model.pa_rthz(noise.amplifier_a2_hz[0]), "-", color=colour,
                    label=f"model, {kind}: {point.label}")
        axes.loglog(freq, spectrum[pair_bench.SWEEP_COLUMN] * 1e12, "o", color=colour,
                    markersize=3.5, fillstyle="none", label=f"ngspice, {kind}")
    for _, freq, _ in FREQUENCIES:
        axes.axvline(freq, color="0.7", linewidth=0.8, linestyle=":")
    axes.set_xlabel("f (Hz)")
    axes.set_ylabel("amplifier noise referred to the input (pA/rtHz)")
    axes.set_title(f"Noise model against the bare pair bench at {CORNER}, R_F noiseless")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7)
    out = plots.save(figure, args.out,
                     f"lines: pownoise/model.py; markers: ngspice .noise of the pair bench; "
                     f"dotted: the frequencies of check-model. Written by {FIGURE_COMMAND}.")
    for point, kind in zip(chosen, kinds):
        print(f"model-figure: {kind} {point.label}")
    print(f"model-figure: {out}")
    return 0
