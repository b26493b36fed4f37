# ----------------------------------------------------------------------------
# model_cases.py   Synthetic look-ups and decks of the model's checks
# ----------------------------------------------------------------------------

import math

import numpy as np

from pownoise import kit, model, pair_bench

GRID = np.arange(1.0, 11.0)    # gm/ID nodes, 1/V


def lookup(reach, lengths_um=(1.0, 2.0)):
    """Look-up of two lengths; reach[row] = (first, last) node with a value.

    I_D/W is exp(-gm/ID) times the length's index plus one, C_GG per width
    is 1 fF at every node, V_GS falls from 1.5 V by 50 mV per 1/V, and
    gamma is 0.8 everywhere.
    """
    shape = (len(lengths_um), GRID.size)
    density = np.full(shape, np.nan)
    for row, (first, last) in enumerate(reach):
        density[row, first:last + 1] = -GRID[first:last + 1] + np.log(row + 1.0)
    finite = np.isfinite(density)
    columns = {key: np.where(finite, np.log(1e-15), np.nan) for key in model.Lookup.COLUMNS}
    columns["dc_vgs_v"] = np.where(finite, 1.5 - 0.05 * GRID, np.nan)
    return model.Lookup("sg13_hv_pmos", "tt", lengths_um, GRID, density, columns,
                        lengths_um, np.full(shape, 0.8))


# ----------------------------------------------------------------------------
# Small-signal circuit of the model
# ----------------------------------------------------------------------------

SOURCES = ("M1", "M2", "ML1", "ML2", "MT")

# The pair's output drives R_F and C_F through an ideal unity buffer, and a
# 1e12 ohm load gives the output node a DC path. M1's C_GD still loads that
# node, so a long pair's gain falls to about 100 at 5 MHz, where the model's
# is infinite. Each pair device has its capacitances on an inner gate behind
# a source for the gate resistance's noise, and an inner bulk behind one for
# the substrate network's, held to the common source or, with the well at
# vdd, to ground.
DECK = """\
* small-signal circuit of the noise model
Iin    0   inn  dc 0 ac 0
Cdut   inn 0    {c_dut}
Rf     inn fb   {r_f}
Cf     inn fb   {c_f}
Eb     fb  0    out 0 1
VG1    inn g1   dc 0 ac 0
Cgd1   g1  out  {cgd}
Cgs1   g1  s    {cgs}
Cgb1   g1  b1   {cgb}
VB1    b1  {bulk}    dc 0 ac 0
VG2    0   g2   dc 0 ac 0
Cgs2   g2  s    {cgs}
Cgb2   g2  b2   {cgb}
VB2    b2  {bulk}    dc 0 ac 0
G1     s   out  s g1 {gm}
G1b    s   out  s b1 {gmb}
G2     s   dm   s g2 {gm}
G2b    s   dm   s b2 {gmb}
Gl2    dm  0    dm 0  {gml}
Gl1    out 0    dm 0  {gml}
Ro     out 0    1e12
IM1    s   out  dc 0 ac 0
IM2    s   dm   dc 0 ac 0
IML1   out 0    dc 0 ac 0
IML2   dm  0    dc 0 ac 0
IMT    0   s    dc 0 ac 0
IC1    out s    dc 0 ac 0
IGS1   g1  s    dc 0 ac 0 90
IGD1   g1  out  dc 0 ac 0 90
IC2    dm  s    dc 0 ac 0
IGS2   g2  s    dc 0 ac 0 90
IGD2   g2  dm   dc 0 ac 0 90
.control
{runs}
.endc
.end
"""

# Printed name and the sources each run drives, with their magnitudes. The
# correlated runs drive 1 A of drain noise from drain to source with its
# induced gate current, half to each side, 90 degrees ahead.
RUNS = (("z", ("Iin",)), *((each.lower(), (f"I{each}",)) for each in SOURCES),
        ("b1", ("VB1",)), ("b2", ("VB2",)), ("g1", ("VG1",)), ("g2", ("VG2",)),
        ("c1", ("IC1", "IGS1", "IGD1")), ("c2", ("IC2", "IGS2", "IGD2")))


def small_signal_deck(pair_gm, pair_cgg, pair_cgd, mirror_gm, design, freq_hz,
                      pair_cgb=0.0, pair_gmb=0.0, pair_c_ig=0.0, well_at_vdd=False):
    """Deck printing z (the transimpedance) and one output per noise source."""
    half = math.pi * freq_hz * pair_c_ig / pair_gm
    magnitude = {"IGS1": half, "IGD1": half, "IGS2": half, "IGD2": half}
    runs = []
    for name, sources in RUNS:
        runs += [f"alter {source} ac = {magnitude.get(source, 1):.9g}" for source in sources]
        runs += [f"ac lin 1 {freq_hz:.6g} {freq_hz:.6g}",
                 f"let {name} = mag(v(out))", f'echo "{name} = $&{name}"']
        runs += [f"alter {source} ac = 0" for source in sources]
    return DECK.format(c_dut=design.c_dut_f, r_f=design.r_f_ohm, c_f=design.c_f_f,
                       cgd=pair_cgd, cgs=pair_cgg - pair_cgd - pair_cgb, cgb=pair_cgb,
                       gm=pair_gm, gmb=pair_gmb, gml=mirror_gm,
                       bulk="0" if well_at_vdd else "s", runs="\n".join(runs))


def names():
    return [name for name, _ in RUNS]


# ----------------------------------------------------------------------------
# M1 alone at the pair bench's bias
# ----------------------------------------------------------------------------

PAIR_PIN = f"@n.xm1.n{pair_bench.PAIR}"

# PSP's operating-point values with their overlaps, as the tables hold them
PAIR_OP = {"id":  "i(Vd)",
           "gm":  f"{PAIR_PIN}[gm]",
           "gmb": f"{PAIR_PIN}[gmb]",
           "cgs": f"{PAIR_PIN}[cgs] + {PAIR_PIN}[cgsol]",
           "cgd": f"{PAIR_PIN}[cgd] + {PAIR_PIN}[cgdol]",
           "cgg": f"{PAIR_PIN}[cgg] + {PAIR_PIN}[cgsol] + {PAIR_PIN}[cgdol]"}


def pair_op_deck(design, bench, corner="tt"):
    """M1 of the bench alone, its source on ground and its gate, drain and
    bulk where the bench's op puts them; `bench` holds the figures of a run
    of pair_bench.deck.

    The deck prints PAIR_OP at that bias, then C_GG at V_GS = 0 from PSP and
    from a 100 kHz .ac run, whose difference is the gate-bulk overlap as
    characterize's DC runs take it.
    """
    parts, _ = pair_bench.sizes(design)
    pair = parts["pair"]
    _, temp_c = kit.corner(corner)
    lines = [f"* M1 alone at the pair bench's bias, {corner}",
             kit.model_line(corner),
             f".temp {temp_c:g}",
             f"Vd d 0 dc {-bench['vsd_m1']:.9g}",
             f"Vg g 0 dc {-bench['vsg_m1']:.9g} ac 1",
             f"Vb b 0 dc {bench['vsb_m1']:.9g}",
             f"XM1 d g 0 b {pair_bench.PAIR} w={pair.w_um:.6g}u l={pair.l_um:.6g}u "
             f"ng={pair.fingers} m=1",
             ".control",
             "op"]
    for name, value in PAIR_OP.items():
        lines += [f"let {name} = {value}", f'echo "{name} = $&{name}"']
    lines += ["alter Vg dc = 0",
              "op",
              f"let cgg_op = {PAIR_OP['cgg']}",
              'echo "cgg_op = $&cgg_op"',
              "ac lin 1 100k 100k",
              "let cgg_ac = -imag(i(Vg))/(2*pi*1e5)",
              'echo "cgg_ac = $&cgg_ac"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def pair_op_names():
    return [*PAIR_OP, "cgg_op", "cgg_ac"]
