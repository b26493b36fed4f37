# ----------------------------------------------------------------------------
# pair_bench.py   Deck writer for the bare differential-pair TIA bench
# ----------------------------------------------------------------------------
"""The bench is the amplifier of the noise model closed by R_F and C_F.

M1 (gate `in`, drain `out`) and M2 (gate `vref`, drain `dm`) are the PMOS
pair, ML1 and ML2 the NMOS mirror with its diode on M2's side, and MT the
PMOS tail. The design's pair_well_at_vdd places the pair's bulks: on `vdd`
with their NWell, as in the block, or on their common source `tail`, so that
V_SB is zero. The tail's gate `pbias` is held by MREF, a diode-connected copy
of MT fed by an ideal current of twice the pair current and filtered by a
large ideal capacitor. An ideal unity buffer drives R_F and C_F from `out`,
and R_F is noiseless, so the input-referred noise is that of the amplifier
alone.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import kit

PAIR    = "sg13_hv_pmos"
MIRROR  = "sg13_hv_nmos"
TAIL    = "sg13_hv_pmos"

FILTER_F     = 1e-3      # on the tail's gate
FINGER_UM    = 10.0      # widest finger of the kit's hv devices

# Single-point noise runs and the figure that each prints, in pA/rtHz
FREQUENCIES = {"in_50k": 50e3, "in_500k": 500e3, "in_5meg": 5e6}

# Operating point of the bench, as printed
OPERATING = ("id_m1", "id_m2", "gm_m1", "gm_m2", "vsd_m1", "vsd_mt", "vsg_m1", "vsb_m1")

# Where the pair's bulks sit, by the design's pair_well_at_vdd
BULKS = {True:  ("vdd",  "well at vdd",
                 "the pair's bulks sit on vdd with their NWell, as in the block"),
         False: ("tail", "bulk on source",
                 "the pair's bulks sit on their sources, so V_SB = 0")}

# Spectrum of the sweep variant
SWEEP_START_HZ  = 10.0
SWEEP_STOP_HZ   = 10e6
SWEEP_PER_DEC   = 10
SWEEP_FILE      = "spectrum.dat"
SWEEP_COLUMN    = "inoise_spectrum"


class BenchError(ValueError):
    """A design the bench can't be written for."""


@dataclass(frozen=True)
class Sizes:
    """W, L and fingers of one device of the bench, in um."""
    w_um:    float
    l_um:    float
    fingers: int


def fingers(w_um):
    """Fewest fingers that keep each within the kit's widest finger."""
    return max(1, math.ceil(w_um / FINGER_UM - 1e-9))


def sizes(design):
    """Sizes of M1 and M2, of ML1 and ML2, and of MT and MREF.

    Every field of `design` must be one number, and pair_well_at_vdd one
    True or False. Each finger must lie within the kit's range.
    """
    values = {}
    for name in ("pair_w_um", "pair_l_um", "pair_i_a", "mirror_w_um", "mirror_l_um",
                 "tail_w_um", "tail_l_um", "r_f_ohm", "c_f_f", "c_dut_f", "r_dut_ohm",
                 "vdd_v", "vref_v"):
        try:
            values[name] = float(getattr(design, name))
        except (TypeError, ValueError, AttributeError):
            raise BenchError(f"design field {name} is not one number") from None
    well = getattr(design, "pair_well_at_vdd", None)
    if not isinstance(well, (bool, np.bool_)):
        raise BenchError(f"design field pair_well_at_vdd is {well!r}, not True or False")
    values["pair_well_at_vdd"] = bool(well)
    if not values["pair_i_a"] > 0:
        raise BenchError(f"pair current {values['pair_i_a']:g} A is not positive")
    if not values["vdd_v"] > values["vref_v"] > 0:
        raise BenchError(f"supplies vdd {values['vdd_v']:g} V and vref "
                         f"{values['vref_v']:g} V do not keep vdd > vref > 0")

    parts = {}
    for role, device in (("pair", PAIR), ("mirror", MIRROR), ("tail", TAIL)):
        w_um, l_um = values[f"{role}_w_um"], values[f"{role}_l_um"]
        count = fingers(w_um)
        try:
            kit.check_size(device, w_um / count, l_um)
        except kit.KitError as error:
            raise BenchError(f"{role}: {error}") from None
        parts[role] = Sizes(w_um, l_um, count)
    return parts, values


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _mos(name, drain, gate, source, bulk, device, part):
    return (f"X{name} {drain} {gate} {source} {bulk} {device} "
            f"w={part.w_um:.6g}u l={part.l_um:.6g}u ng={part.fingers} m=1")


def deck(design, corner="tt", sweep=False, title="pair bench"):
    """ngspice deck of the bench for one design point.

    The deck prints the pair's operating point and, for each entry of
    FREQUENCIES, the input-referred amplifier noise in pA/rtHz. With
    sweep=True it also writes inoise_spectrum (A/rtHz) from SWEEP_START_HZ
    to SWEEP_STOP_HZ to SWEEP_FILE.
    """
    parts, values = sizes(design)
    _, temp_c = kit.corner(corner)
    pair, mirror, tail = parts["pair"], parts["mirror"], parts["tail"]
    current = values["pair_i_a"]
    bulk, variant, placement = BULKS[values["pair_well_at_vdd"]]
    sensor = (f"Rdut in vref {values['r_dut_ohm']:.6g} noisy=0"
              if math.isfinite(values["r_dut_ohm"]) else "* no sensor resistance")

    lines = [
        f"* {title}, {variant}: pair W = {pair.w_um:g} um, L = {pair.l_um:g} um, "
        f"{current * 1e6:.4g} uA each, {corner}",
        kit.model_line(corner),
        f".temp {temp_c:g}",
        "",
        "* Supplies and reference",
        f"Vdd  vdd  0 {values['vdd_v']:g}",
        f"Vref vref 0 {values['vref_v']:g}",
        "",
        "* Tail bias, filtered",
        f"Iref pbias 0 {2 * current:.6g}",
        _mos("MREF", "pbias", "pbias", "vdd", "vdd", TAIL, tail),
        f"Cbias pbias vdd {FILTER_F:g}",
        "",
        f"* Amplifier; {placement}",
        _mos("MT", "tail", "pbias", "vdd", "vdd", TAIL, tail),
        _mos("M1", "d1", "in", "tail", bulk, PAIR, pair),
        _mos("M2", "d2", "vref", "tail", bulk, PAIR, pair),
        "Vm1 d1 out 0",
        "Vm2 d2 dm 0",
        _mos("ML1", "out", "dm", "0", "0", MIRROR, mirror),
        _mos("ML2", "dm", "dm", "0", "0", MIRROR, mirror),
        "",
        "* Ideal buffer, feedback and sensor",
        "Ebuf fb 0 out 0 1",
        f"Rf fb in {values['r_f_ohm']:.6g} noisy=0",
        f"Cf fb in {values['c_f_f']:.6g}",
        f"Cdut in vref {values['c_dut_f']:.6g}",
        sensor,
        "Iin 0 in dc 0 ac 1",
        "",
        ".control",
        "op",
        "let id_m1 = i(Vm1)",
        "let id_m2 = i(Vm2)",
        f"let gm_m1 = @n.xm1.n{PAIR}[gm]",
        f"let gm_m2 = @n.xm2.n{PAIR}[gm]",
        "let vsd_m1 = v(tail) - v(out)",
        "let vsd_mt = v(vdd) - v(tail)",
        "let vsg_m1 = v(tail) - v(in)",
        f"let vsb_m1 = v({bulk}) - v(tail)",
    ]
    lines += [f'echo "{name} = $&{name}"' for name in OPERATING]

    # One frequency a run, echoed before the next analysis replaces the plot
    for name, freq in FREQUENCIES.items():
        lines += [f"noise v(fb) Iin lin 1 {freq:g} {freq:g}",
                  f"let {name} = inoise_spectrum * 1e12",
                  f'echo "{name} = $&{name}"']

    if sweep:
        lines += ["set wr_singlescale",
                  "set wr_vecnames",
                  f"noise v(fb) Iin dec {SWEEP_PER_DEC} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
                  "setplot previous",
                  f"wrdata {SWEEP_FILE} {SWEEP_COLUMN}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures():
    """Names that every run of the deck must print."""
    return [*OPERATING, *FREQUENCIES]


def sweep_points():
    decades = math.log10(SWEEP_STOP_HZ / SWEEP_START_HZ)
    return int(math.floor(decades * SWEEP_PER_DEC + 1e-9)) + 1
