# ----------------------------------------------------------------------------
# model_cases.py   Synthetic look-ups and the model's small-signal deck
# ----------------------------------------------------------------------------

import numpy as np

from pownoise import model

GRID = np.arange(1.0, 11.0)    # gm/ID nodes, 1/V


def lookup(reach, lengths_um=(1.0, 2.0)):
    """Look-up of two lengths; reach[row] = (first, last) node with a value.

    I_D/W is exp(-gm/ID) times the length's index plus one, C_GG per width
    is 1 fF at every node, and gamma is 0.8 everywhere.
    """
    shape = (len(lengths_um), GRID.size)
    density = np.full(shape, np.nan)
    for row, (first, last) in enumerate(reach):
        density[row, first:last + 1] = -GRID[first:last + 1] + np.log(row + 1.0)
    finite = np.isfinite(density)
    columns = {key: np.where(finite, np.log(1e-15), np.nan) for key in model.Lookup.COLUMNS}
    return model.Lookup("sg13_hv_pmos", "tt", lengths_um, GRID, density, columns,
                        lengths_um, np.full(shape, 0.8))


# ----------------------------------------------------------------------------
# Small-signal circuit of the model
# ----------------------------------------------------------------------------

SOURCES = ("M1", "M2", "ML1", "ML2", "MT")

# The pair's output drives R_F and C_F through an ideal unity buffer, and a
# 1e12 ohm load gives the output node a DC path. M1's C_GD still loads that
# node, so a long pair's gain falls to about 100 at 5 MHz, where the model's
# is infinite.
DECK = """\
* small-signal circuit of the noise model
Iin    0   inn  dc 0 ac 0
Cdut   inn 0    {c_dut}
Rf     inn fb   {r_f}
Cf     inn fb   {c_f}
Eb     fb  0    out 0 1
Cgd1   inn out  {cgd}
Cx1    inn s    {cx}
Cx2    s   0    {cx}
G1     s   out  s inn {gm}
G2     s   dm   s 0   {gm}
Gl2    dm  0    dm 0  {gml}
Gl1    out 0    dm 0  {gml}
Ro     out 0    1e12
IM1    s   out  dc 0 ac 0
IM2    s   dm   dc 0 ac 0
IML1   out 0    dc 0 ac 0
IML2   dm  0    dc 0 ac 0
IMT    0   s    dc 0 ac 0
.control
{runs}
.endc
.end
"""


def small_signal_deck(pair_gm, pair_cgg, pair_cgd, mirror_gm, design, freq_hz):
    """Deck printing z (the transimpedance) and one output per noise current."""
    runs = []
    for source, name in (("Iin", "z"), *((f"I{each}", each.lower()) for each in SOURCES)):
        runs += [f"alter {source} ac = 1", f"ac lin 1 {freq_hz:.6g} {freq_hz:.6g}",
                 f"let {name} = mag(v(out))", f'echo "{name} = $&{name}"',
                 f"alter {source} ac = 0"]
    return DECK.format(c_dut=design.c_dut_f, r_f=design.r_f_ohm, c_f=design.c_f_f,
                       cgd=pair_cgd, cx=pair_cgg - pair_cgd, gm=pair_gm, gml=mirror_gm,
                       runs="\n".join(runs))
