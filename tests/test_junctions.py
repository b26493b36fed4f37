# ----------------------------------------------------------------------------
# test_junctions.py   Drain and source junction capacitance against ngspice
# ----------------------------------------------------------------------------
# The drain's AC current holds the gate-drain overlap beside the junction,
# so PSP's cgdol of the same run is taken off it.

import re
import shutil

import numpy as np
import pytest

from pownoise import junctions, kit, spice

FREQUENCY_HZ = 1e6
TOLERANCE    = 0.03
LENGTH_UM    = 1.0

# One odd and one even finger count, W in um
SHAPES   = ((20.0, 2), (30.0, 3))
BIASES_V = (0.5, 1.65)
CORNERS  = {"sg13_hv_nmos": ("tt", "ss"), "sg13_hv_pmos": ("tt", "ff")}

# Drains of the TIA block at tt: (name, W um, fingers, L um, reverse bias V)
BLOCK = {
    "sg13_hv_nmos": (("MC1", 20.0, 2, 1.0, 1.2), ("ML1", 40.0, 4, 4.0, 0.4)),
    "sg13_hv_pmos": (("M1", 400.0, 40, 1.0, 1.65),),
}


def points(device, corner):
    """(name, W, fingers, L, reverse bias) of every instance of one run."""
    rows = [(f"{w:g}u_{n}f_{v:g}V", w, n, LENGTH_UM, v)
            for w, n in SHAPES for v in BIASES_V]
    if corner == "tt":
        rows += list(BLOCK[device])
    return rows


def deck(device, corner):
    """Every point of one device and corner, each on its own drain source."""
    _, temp_c = kit.corner(corner)
    pmos = kit.device(device).polarity < 0
    bulk = kit.SUPPLY_V if pmos else 0.0
    lines = [f"* drain capacitance of {device} at {corner}",
             kit.model_line(corner),
             f".temp {temp_c}",
             f"Vb b 0 dc {bulk}"]
    control = ["op"]
    measures = []
    for i, (_, w, n, l, v) in enumerate(points(device, corner)):
        drain = bulk + v if not pmos else bulk - v
        lines.append(f"Vd{i} d{i} 0 dc {drain} ac 1")
        lines.append(f"XM{i} d{i} b b b {device} w={w}u l={l}u ng={n} m=1")
        instance = f"@n.xm{i}.n{device}"
        for key in ("cgdol", "cjd", "cjs"):
            control.append(f"let {key}{i} = {instance}[{key}]")
            control.append(f'echo "{key}{i} = $&{key}{i}"')
        measures.append(f"let ac{i} = -imag(i(Vd{i})) / (2 * pi * {FREQUENCY_HZ})")
        measures.append(f'echo "ac{i} = $&ac{i}"')
    control.append(f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}")
    control += measures
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """{(device, corner, name): (W, fingers, reverse V, ac, cgdol, cjd, cjs)}"""
    folder = tmp_path_factory.mktemp("junctions")
    runs = [(device, corner) for device, corners in CORNERS.items() for corner in corners]
    jobs = []
    for device, corner in runs:
        count = len(points(device, corner))
        figures = [f"{key}{i}" for i in range(count) for key in ("ac", "cgdol", "cjd", "cjs")]
        jobs.append(spice.Job(deck(device, corner), figures, folder / f"{device}_{corner}",
                              name=f"{device} {corner}"))
    outcomes = spice.run_many(jobs)
    table = {}
    for (device, corner), figures in zip(runs, outcomes):
        for i, (name, w, n, _, v) in enumerate(points(device, corner)):
            table[device, corner, name] = (w, n, v, figures[f"ac{i}"], figures[f"cgdol{i}"],
                                           figures[f"cjd{i}"], figures[f"cjs{i}"])
    return table


CASES = [(device, corner, name)
         for device, corners in CORNERS.items() for corner in corners
         for name, *_ in points(device, corner)]


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, corner, name", CASES)
def test_drain_meets_the_ac_current_less_the_overlap(measured, device, corner, name):
    w, n, v, ac, cgdol, _, _ = measured[device, corner, name]
    spice_farad = ac - cgdol
    assert cgdol > 0.2 * ac      # the overlap is a large share, so taking it off matters
    model = junctions.drain_farad(device, w, n, v, corner)
    assert model == pytest.approx(spice_farad, rel=TOLERANCE), (
        f"{device} {corner} {name}: model {model:.4e} F, ngspice {spice_farad:.4e} F")


@pytest.mark.parametrize("device, corner, name", CASES)
def test_drain_and_source_meet_psp_operating_point(measured, device, corner, name):
    """PSP's own cjd at the bias, and cjs with the source at the bulk."""
    w, n, v, _, _, cjd, cjs = measured[device, corner, name]
    assert junctions.drain_farad(device, w, n, v, corner) == pytest.approx(cjd, rel=TOLERANCE)
    assert junctions.source_farad(device, w, n, 0.0, corner) == pytest.approx(cjs, rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Geometry, shape and arguments
# ----------------------------------------------------------------------------

def test_even_and_odd_fingers_follow_the_subcircuit():
    z1, z2 = 0.34e-6, 0.38e-6
    even = junctions.diffusion("sg13_hv_nmos", 20.0, 2)
    assert even["as"] == pytest.approx(10e-6 * 2 * z1)
    assert even["ad"] == pytest.approx(10e-6 * z2)
    assert even["pd"] == pytest.approx((10e-6 + z2) * 2)
    assert even["ps"] == pytest.approx(2 * (10e-6 * 2 + 2 * z1))
    odd = junctions.diffusion("sg13_hv_pmos", 30.0, 3)
    assert odd["as"] == pytest.approx(odd["ad"]) == pytest.approx(10e-6 * (z1 + z2))
    assert odd["ps"] == pytest.approx(odd["pd"]) == pytest.approx(2 * (10e-6 * 2 + z1 + z2))


def test_parts_add_up_and_capacitance_falls_with_reverse_bias():
    parts = junctions.parts("sg13_hv_pmos", 400.0, 40, 1.65, "tt")
    total = junctions.drain_farad("sg13_hv_pmos", 400.0, 40, 1.65, "tt")
    assert sum(parts.values()) == pytest.approx(total)
    assert all(value > 0 for value in parts.values())
    biases = np.linspace(0.0, 3.3, 12)
    values = junctions.drain_farad("sg13_hv_nmos", 20.0, 2, biases, "tt")
    assert np.all(np.diff(values) < 0)


def test_arrays_broadcast_like_scalars():
    w = np.array([20.0, 30.0, 400.0])
    n = np.array([2, 3, 40])
    v = np.array([[0.5], [1.65]])
    values = junctions.drain_farad("sg13_hv_pmos", w, n, v, "ss")
    assert values.shape == (2, 3)
    for i in range(2):
        for j in range(3):
            single = junctions.drain_farad("sg13_hv_pmos", w[j], n[j], v[i, 0], "ss")
            assert isinstance(single, float)
            assert values[i, j] == pytest.approx(single, rel=1e-12)


def test_corner_factor_and_temperature_are_taken():
    tt = junctions.drain_farad("sg13_hv_nmos", 20.0, 2, 1.2, "tt")
    assert junctions.drain_farad("sg13_hv_nmos", 20.0, 2, 1.2, "ss") > 1.05 * tt
    assert junctions.drain_farad("sg13_hv_nmos", 20.0, 2, 1.2, "ff") < 0.95 * tt
    # sf and fs share tt's temperature and move the two devices apart
    assert junctions.drain_farad("sg13_hv_nmos", 20.0, 2, 1.2, "sf") == pytest.approx(1.04 * tt)
    assert junctions.drain_farad("sg13_hv_nmos", 20.0, 2, 1.2, "fs") == pytest.approx(0.96 * tt)


def one_line(error):
    text = str(error.value)
    assert text and "\n" not in text
    return text


def test_a_negative_reverse_bias_fails_with_the_message():
    with pytest.raises(ValueError, match=r"reverse bias must be a magnitude of 0 V or more") as error:
        junctions.drain_farad("sg13_hv_pmos", 400.0, 40, -1.65, "tt")
    assert "-1.65" in one_line(error)
    with pytest.raises(junctions.JunctionError, match="reverse bias"):
        junctions.source_farad("sg13_hv_nmos", 20.0, 2, [0.5, -0.1], "tt")


def test_an_unknown_corner_fails_with_the_message():
    with pytest.raises(kit.KitError, match="unknown MOS corner typical") as error:
        junctions.drain_farad("sg13_hv_nmos", 20.0, 2, 1.2, "typical")
    assert "tt" in one_line(error)


def test_an_unknown_device_and_bad_sizes_fail():
    with pytest.raises(kit.KitError, match="unknown device sg13_lv_nmos"):
        junctions.drain_farad("sg13_lv_nmos", 20.0, 2, 1.2, "tt")
    with pytest.raises(ValueError, match="fingers must be a whole number of at least 1, got 0"):
        junctions.drain_farad("sg13_hv_nmos", 20.0, 0, 1.2, "tt")
    with pytest.raises(ValueError, match="fingers must be a whole number"):
        junctions.source_farad("sg13_hv_nmos", 20.0, 2.5, 1.2, "tt")
    with pytest.raises(ValueError, match="width must be positive, got -20 um") as error:
        junctions.source_farad("sg13_hv_nmos", -20.0, 2, 1.2, "tt")
    one_line(error)


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def kit_copy(tmp_path):
    for name in (junctions.PARAMETER_FILE, junctions.SUBCIRCUIT_FILE, junctions.CORNER_FILE):
        shutil.copy(kit.models() / name, tmp_path / name)
    return tmp_path


def test_the_kit_copy_loads_as_the_kit(tmp_path):
    loaded = junctions._load(kit_copy(tmp_path))
    assert loaded["devices"].keys() == junctions.KIT["devices"].keys()


def test_a_missing_kit_file_is_named(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / junctions.CORNER_FILE).unlink()
    with pytest.raises(junctions.KitFileError, match=r"kit file missing: .*cornerMOShv\.lib"):
        junctions._load(folder)


def test_a_missing_card_parameter_is_named(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / junctions.PARAMETER_FILE
    path.write_text(re.sub(r"\bvbirsti\s*=\s*\S+", "", path.read_text()))
    with pytest.raises(junctions.KitFileError,
                       match="parameter vbirsti missing in model sg13g2_hv_nmos_psp"):
        junctions._load(folder)


def test_a_missing_corner_section_is_named(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / junctions.CORNER_FILE
    path.write_text(path.read_text().replace(".LIB mos_ff\n", ".LIB mos_ff_gone\n"))
    with pytest.raises(junctions.KitFileError, match="section mos_ff missing"):
        junctions._load(folder)


def test_a_changed_subcircuit_is_refused(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / junctions.SUBCIRCUIT_FILE
    path.write_text(path.read_text().replace(".if (as <= 1e-50)", ".if (as <= 0)"))
    with pytest.raises(junctions.KitFileError, match="branch for rfmode = 0 with as not given"):
        junctions._load(folder)
