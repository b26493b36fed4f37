# ----------------------------------------------------------------------------
# test_pair_bench.py   Deck of the bare pair bench, and one run of it
# ----------------------------------------------------------------------------
import dataclasses
import re

import numpy as np
import pytest

from pownoise import model, pair_bench, spice

# The bench's first form, the pair's bulks on their common source
DESIGN = model.Design(pair_w_um=5.0, pair_l_um=1.0, pair_i_a=1.05e-6, mirror_w_um=3.0,
                      mirror_l_um=2.0, tail_w_um=8.0, tail_l_um=2.0, pair_well_at_vdd=False)
WELL   = dataclasses.replace(DESIGN, pair_well_at_vdd=True)


def instance(deck, name):
    """Nodes and parameters of one subcircuit instance of `deck`."""
    line = next(line for line in deck.splitlines() if line.startswith(f"X{name} "))
    words = line.split()
    return words[1:5], words[5], dict(word.split("=") for word in words[6:])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_pair_bulks_sit_on_their_sources():
    deck = pair_bench.deck(DESIGN)
    for name in ("M1", "M2"):
        (drain, gate, source, bulk), device, _ = instance(deck, name)
        assert device == "sg13_hv_pmos"
        assert source == bulk == "tail"
    assert instance(deck, "M1")[0][:2] == ["d1", "in"]
    assert instance(deck, "M2")[0][:2] == ["d2", "vref"]
    assert deck.splitlines()[0].startswith("* pair bench, bulk on source: ")
    assert "* Amplifier; the pair's bulks sit on their sources, so V_SB = 0" in deck
    assert "let vsb_m1 = v(tail) - v(tail)" in deck


def test_pair_bulks_sit_on_vdd_in_the_well_variant():
    deck = pair_bench.deck(WELL)
    for name in ("M1", "M2"):
        (drain, gate, source, bulk), device, _ = instance(deck, name)
        assert device == "sg13_hv_pmos"
        assert (source, bulk) == ("tail", "vdd")
    assert instance(deck, "MT")[0] == ["tail", "pbias", "vdd", "vdd"]
    assert deck.splitlines()[0].startswith("* pair bench, well at vdd: ")
    assert "* Amplifier; the pair's bulks sit on vdd with their NWell, as in the block" in deck
    assert "let vsb_m1 = v(vdd) - v(tail)" in deck
    assert "let vsg_m1 = v(tail) - v(in)" in deck


def test_supplies_follow_the_design():
    deck = pair_bench.deck(dataclasses.replace(DESIGN, vdd_v=3.0, vref_v=1.5))
    assert re.search(r"^Vdd  vdd  0 3$", deck, re.MULTILINE)
    assert re.search(r"^Vref vref 0 1\.5$", deck, re.MULTILINE)
    default = pair_bench.deck(DESIGN)
    assert re.search(r"^Vdd  vdd  0 3\.3$", default, re.MULTILINE)
    assert re.search(r"^Vref vref 0 1\.65$", default, re.MULTILINE)


def test_mirror_diode_is_on_m2s_side_and_tail_copies_its_reference():
    deck = pair_bench.deck(DESIGN)
    assert instance(deck, "ML1")[0] == ["out", "dm", "0", "0"]
    assert instance(deck, "ML2")[0] == ["dm", "dm", "0", "0"]
    assert instance(deck, "MREF")[0] == ["pbias", "pbias", "vdd", "vdd"]
    assert instance(deck, "MT")[0] == ["tail", "pbias", "vdd", "vdd"]
    assert instance(deck, "MREF")[2] == instance(deck, "MT")[2]
    assert re.search(r"^Iref pbias 0 2\.1e-06$", deck, re.MULTILINE)


def test_ideal_elements_are_noiseless_or_lossless():
    deck = pair_bench.deck(DESIGN)
    assert re.search(r"^Rf fb in 100000 noisy=0$", deck, re.MULTILINE)
    assert re.search(r"^Ebuf fb 0 out 0 1$", deck, re.MULTILINE)
    assert re.search(r"^Cdut in vref 1e-11$", deck, re.MULTILINE)
    assert "Rdut" not in deck.replace("* no sensor resistance", "")


def test_sensor_resistance_is_noiseless_too():
    design = model.Design(**{**vars(DESIGN), "r_dut_ohm": 1e3})
    assert re.search(r"^Rdut in vref 1000 noisy=0$", pair_bench.deck(design), re.MULTILINE)


@pytest.mark.parametrize("width, fingers", [(2.0, 1), (10.0, 1), (10.5, 2), (20.0, 2),
                                            (32.0, 4)])
def test_fingers_keep_within_the_kits_widest(width, fingers):
    assert pair_bench.fingers(width) == fingers


@pytest.mark.parametrize("field, value, message", [
    ("pair_l_um", 0.3, "pair: sg13_hv_pmos: length 0.3 um outside"),
    ("mirror_w_um", 0.2, "mirror: sg13_hv_nmos: finger width 0.2 um outside"),
    ("pair_i_a", 0.0, "pair current 0 A is not positive"),
    ("tail_w_um", [8.0, 9.0], "design field tail_w_um is not one number"),
    ("pair_well_at_vdd", 1, "design field pair_well_at_vdd is 1, not True or False"),
    ("pair_well_at_vdd", "vdd", "design field pair_well_at_vdd is 'vdd', not True or False"),
    ("pair_well_at_vdd", [True], "design field pair_well_at_vdd is [True], not True or False"),
    ("vref_v", 3.5, "supplies vdd 3.3 V and vref 3.5 V do not keep vdd > vref > 0"),
    ("vref_v", 0.0, "supplies vdd 3.3 V and vref 0 V do not keep vdd > vref > 0"),
])
def test_a_design_outside_the_kit_is_refused(field, value, message):
    design = model.Design(**{**vars(DESIGN), field: value})
    with pytest.raises(pair_bench.BenchError, match=re.escape(message)):
        pair_bench.deck(design)


def test_every_frequency_has_its_own_single_point_run():
    deck = pair_bench.deck(DESIGN)
    for name, freq in pair_bench.FREQUENCIES.items():
        assert f"noise v(fb) Iin lin 1 {freq:g} {freq:g}" in deck
        assert f'echo "{name} = $&{name}"' in deck
    assert "wrdata" not in deck
    assert "wrdata spectrum.dat inoise_spectrum" in pair_bench.deck(DESIGN, sweep=True)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_bench")
    figures = spice.run(pair_bench.deck(DESIGN, sweep=True), pair_bench.figures(), folder,
                        name="pair bench")
    return folder, figures


def test_run_prints_the_pairs_operating_point(bench_run):
    _, figures = bench_run
    # The tail sets the sum and the mirror shares it within a few percent
    assert figures["id_m1"] + figures["id_m2"] == pytest.approx(2 * DESIGN.pair_i_a, rel=0.03)
    assert figures["id_m1"] == pytest.approx(DESIGN.pair_i_a, rel=0.05)
    assert 8 < figures["gm_m1"] / figures["id_m1"] < 20
    assert 0.3 < figures["vsd_m1"] < 1.2
    assert figures["vsd_mt"] > 0.3
    assert figures["vsb_m1"] == 0.0


def test_run_with_the_well_at_vdd_prints_the_pairs_own_vsb(tmp_path, bench_run):
    _, source = bench_run
    figures = spice.run(pair_bench.deck(WELL), pair_bench.figures(), tmp_path,
                        name="pair bench, well at vdd")
    # The loop holds in at vref, so V_SB and V_SG of M1 share vdd - vref
    assert figures["vsb_m1"] + figures["vsg_m1"] == pytest.approx(3.3 - 1.65, abs=0.01)
    assert 0.3 < figures["vsb_m1"] < 1.2

    # The body effect raises V_SG at the same current
    assert figures["id_m1"] == pytest.approx(source["id_m1"], rel=0.01)
    assert figures["vsg_m1"] > source["vsg_m1"] + 0.1


def test_run_prints_the_amplifier_noise_in_pa(bench_run):
    _, figures = bench_run
    # R_F alone would give 0.41 pA/rtHz; the amplifier of a few uA is near 1 at 50 kHz
    assert 0.3 < figures["in_50k"] < 3
    assert figures["in_50k"] < figures["in_500k"] < figures["in_5meg"]


def test_sweep_meets_the_single_points(bench_run):
    # The sweep's points are 10^(k/10) Hz, so 50 kHz lies between two of them
    folder, figures = bench_run
    spectrum = spice.read_columns(folder / pair_bench.SWEEP_FILE,
                                  ["frequency", pair_bench.SWEEP_COLUMN],
                                  pair_bench.sweep_points())
    assert spectrum["frequency"][0] == pytest.approx(10.0)
    assert spectrum["frequency"][-1] == pytest.approx(10e6)
    for name, freq in pair_bench.FREQUENCIES.items():
        between = np.exp(np.interp(np.log(freq), np.log(spectrum["frequency"]),
                                   np.log(spectrum[pair_bench.SWEEP_COLUMN])))
        assert between * 1e12 == pytest.approx(figures[name], rel=0.01)


def test_deck_that_prints_no_noise_figure_fails(tmp_path):
    deck = "\n".join(line for line in pair_bench.deck(DESIGN).splitlines()
                     if not line.startswith('echo "in_'))
    with pytest.raises(spice.SpiceError, match="not printed: in_50k, in_500k, in_5meg"):
        spice.run(deck, pair_bench.figures(), tmp_path, name="pair bench")
