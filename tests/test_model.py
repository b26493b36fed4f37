# ----------------------------------------------------------------------------
# test_model.py   Noise model against hand figures, laws and ngspice
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pownoise import check_model, flicker, kit, model, pair_bench, spice, tables
from tests.cases import model_cases

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
FIT    = TABLES / "flicker_fit.json"

KT         = 1.380649e-23 * 300.15    # tt, 27 C
FREQUENCIES = (50e3, 500e3, 5e6)

# The points met by hand and with the bench's first form have the pair's
# bulk on its source, V_SB = 0. Every length lies between two of the
# tables' lengths.
HAND = model.Design(pair_w_um=20.0, pair_l_um=1.2, pair_i_a=10e-6,
                    mirror_w_um=40.0, mirror_l_um=3.0, tail_w_um=70.0, tail_l_um=1.7,
                    pair_well_at_vdd=False)
# W = 5 um, L = 1 um, 1.05 uA of the grid of check-model, with its loads
GRID_POINT = next(point.design for point in check_model.grid()
                  if point.key == (5.0, 1.0, 1.05, None, False))
# The block's first cut, with the pair's well at vdd
FIRST_CUT = model.Design(pair_w_um=400.0, pair_l_um=1.0, pair_i_a=50e-6,
                         mirror_w_um=40.0, mirror_l_um=4.0, tail_w_um=70.0, tail_l_um=2.0)
# A wide pair of 400 fingers, where the substrate network carries a third of
# the noise at 500 kHz; every length lies between two of the tables' lengths
WIDE = model.Design(pair_w_um=4000.0, pair_l_um=0.5, pair_i_a=400e-6,
                    mirror_w_um=600.0, mirror_l_um=2.4, tail_w_um=1500.0, tail_l_um=1.2,
                    pair_well_at_vdd=False)
# The largest optimum of the sizing, pair W/L/I 17507/0.4/700 uA
OPTIMUM = model.Design(pair_w_um=17507.0, pair_l_um=0.4, pair_i_a=700e-6,
                       mirror_w_um=1038.0, mirror_l_um=2.0, tail_w_um=3194.0, tail_l_um=1.0,
                       pair_well_at_vdd=False)
TABLE_W_UM = 10.0


@pytest.fixture(scope="module")
def tt():
    return model.Model("tt", TABLES, FIT)


def db(value):
    return 10 * math.log10(value)


# ----------------------------------------------------------------------------
# One point by hand
# ----------------------------------------------------------------------------

def by_hand(table, fit, w_um, l_um, id_a):
    """Operating point from DeviceTable look-ups, with gm/ID found by brentq."""
    reach = []
    for gm_id in tables.GM_ID_GRID:
        try:
            table.at("dc_id_w_a_um", gm_id, l_um)
            reach.append(gm_id)
        except tables.TableError:
            pass
    target = math.log(id_a / w_um)
    gm_id = brentq(lambda g: math.log(table.at("dc_id_w_a_um", g, l_um)) - target,
                   reach[0], reach[-1], xtol=1e-12)
    per_width = w_um / float(table.arrays["w_um"])
    gm = gm_id * id_a
    cgg, cgs, cgd = (table.at(key, gm_id, l_um) * per_width
                     for key in ("dc_cgg_f", "dc_cgs_f", "dc_cgd_f"))
    return {
        "gm_id": gm_id, "gm": gm, "gamma": table.gamma(gm_id, l_um),
        "beta": table.at("dc_gmb_s", gm_id, l_um) * per_width / gm,
        "cgg": cgg, "cgd": cgd, "cgb": cgg - cgs - cgd,
        "cigid": table.noise_at("noise_cigid", gm_id, l_um),
        "c_ig": table.noise_at("noise_c_ig_f", gm_id, l_um) * per_width,
        "flicker": lambda f: fit.psd(l_um, w_um, id_a, gm, f),
    }


def substrate_by_hand(device, w_um):
    """rbulko + rwello of the model card, 0.002 + 0.001 (PMOS) or 0.002 +
    0.002 (NMOS) ohm m times ng/w, over fingers of at most 10 um."""
    count = math.ceil(w_um / 10.0 - 1e-9)
    coefficient = 3000.0 if device == "sg13_hv_pmos" else 4000.0
    return coefficient / (w_um / count)


def gate_by_hand(device, w_um, l_um):
    """PSP's gate resistance with rshg, rgo, rint, lvaro and lvarl of the card,
    xgw = 0.1 um and the gate contacted at both ends."""
    count = math.ceil(w_um / 10.0 - 1e-9)
    finger = w_um / count
    if device == "sg13_hv_pmos":
        length = l_um - 0.001735
        return 40.0 * (finger / 6 + 0.1) / (2 * length) / count + 15.0
    length = l_um + 0.03499 * (1 - 0.09125 / l_um)
    return (20.0 * (finger / 6 + 0.1) / (2 * length) + 3.0856 / (finger * length)) / count + 35.0


def white_by_hand(device, point, w_um, l_um):
    """(channel, bulk node, gate) PSDs in V^2/Hz: the table's white noise less
    the substrate and gate resistance of its own 10 um finger, and the
    device's own."""
    own = (substrate_by_hand(device, TABLE_W_UM) * point["beta"] ** 2
           + gate_by_hand(device, TABLE_W_UM, l_um))
    channel = 4 * KT * (point["gamma"] / point["gm"] - TABLE_W_UM / w_um * own)
    return (channel, 4 * KT * substrate_by_hand(device, w_um),
            4 * KT * gate_by_hand(device, w_um, l_um))


HAND_POINTS = {"hand": HAND, "grid": GRID_POINT, "wide": WIDE}


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    """ngspice figures of the pair bench at each hand point, run once."""
    designs = HAND_POINTS
    folder = tmp_path_factory.mktemp("hand_bench")
    return {name: spice.run(pair_bench.deck(design), pair_bench.figures(), folder / name,
                            name=f"pair bench at the {name} point")
            for name, design in designs.items()}


@pytest.mark.parametrize("name", list(HAND_POINTS))
def test_one_point_meets_the_hand_calculation(tt, bench_figures, name):
    pmos = tables.DeviceTable.load("sg13_hv_pmos", "tt", TABLES)
    nmos = tables.DeviceTable.load("sg13_hv_nmos", "tt", TABLES)
    fits = flicker.load(FIT)
    d = HAND_POINTS[name]
    figures = bench_figures[name]
    pair = by_hand(pmos, fits["sg13_hv_pmos", "tt"], d.pair_w_um, d.pair_l_um, d.pair_i_a)
    load = by_hand(nmos, fits["sg13_hv_nmos", "tt"], d.mirror_w_um, d.mirror_l_um,
                   d.pair_i_a)
    tail = by_hand(pmos, fits["sg13_hv_pmos", "tt"], d.tail_w_um, d.tail_l_um,
                   2 * d.pair_i_a)
    for point in (pair, load, tail):
        assert 7.5 < point["gm_id"] < 20
    pair_ch, pair_bulk, pair_gate = white_by_hand("sg13_hv_pmos", pair, d.pair_w_um,
                                                  d.pair_l_um)
    load_ch, load_bulk, load_gate = white_by_hand("sg13_hv_nmos", load, d.mirror_w_um,
                                                  d.mirror_l_um)
    tail_ch, tail_bulk, tail_gate = white_by_hand("sg13_hv_pmos", tail, d.tail_w_um,
                                                  d.tail_l_um)

    for f, figure in zip(FREQUENCIES, pair_bench.FREQUENCIES):
        w = 2 * math.pi * f
        g1, gl, gt = pair["gm"], load["gm"], tail["gm"]
        cx = pair["cgg"] - pair["cgd"]
        y0 = 1 / d.r_f_ohm + 1j * w * (d.c_dut_f + d.c_f_f + pair["cgd"])
        z = 1j * w * cx
        k = z / (2 * (1 + z / g1))
        a1, a2 = y0 + z / 2 + k, y0 + z / 2 - k

        # Channel, with the induced gate current j w C_ig i_dc / gm of the
        # correlated share c^2 of the pair's channel noise
        c2, ig = pair["cigid"] ** 2, 1j * w * pair["c_ig"]
        m1_channel = pair_ch * ((1 - c2) * abs(a1) ** 2
                                + c2 * abs(a1 - ig * (1 + a2 / (2 * g1))) ** 2)
        m2_channel = pair_ch * ((1 - c2) * abs(a2) ** 2 + c2 * abs(a2 - ig * a1 / (2 * g1)) ** 2)

        # Substrate network at the inner bulk, through gmb and, for the pair, C_GB
        beta, cgb = pair["beta"], pair["cgb"]
        m1_bulk = pair_bulk * abs(beta * a1 + 1j * w * cgb * (1 - k / g1)) ** 2
        m2_bulk = pair_bulk * abs(beta * a2 + 1j * w * cgb * k / g1) ** 2

        # Gate resistance, outside M1's capacitances
        m1_gate = pair_gate * abs(y0 - 1j * w * pair["cgd"]) ** 2
        m2_gate = pair_gate * abs(y0) ** 2

        mirror = gl**2 / g1**2 * abs(y0 + z / 2) ** 2
        shaping = gt**2 * abs(k / g1) ** 2
        m1_thermal = m1_channel + m1_bulk + m1_gate
        m2_thermal = m2_channel + m2_bulk + m2_gate
        ml_thermal = (load_ch + load["beta"] ** 2 * load_bulk + load_gate) * mirror
        mt_thermal = (tail_ch + tail["beta"] ** 2 * tail_bulk + tail_gate) * shaping
        m1_flicker = pair["flicker"](f) * abs(a1) ** 2
        m2_flicker = pair["flicker"](f) * abs(a2) ** 2
        ml_flicker = load["flicker"](f) * mirror
        mt_flicker = tail["flicker"](f) * shaping

        hand = {"M1": (m1_thermal, m1_flicker), "M2": (m2_thermal, m2_flicker),
                "ML1": (ml_thermal, ml_flicker), "ML2": (ml_thermal, ml_flicker),
                "MT": (mt_thermal, mt_flicker)}
        load_substrate = load["beta"] ** 2 * load_bulk * mirror
        substrate = {"M1": m1_bulk, "M2": m2_bulk, "ML1": load_substrate,
                     "ML2": load_substrate, "MT": tail["beta"] ** 2 * tail_bulk * shaping}
        noise = tt.noise(d, f)
        for device, (thermal, flick) in hand.items():
            assert db(float(noise.parts_thermal[device])) == pytest.approx(db(thermal), abs=0.01)
            assert db(float(noise.parts_flicker[device])) == pytest.approx(db(flick), abs=0.01)
        for device, part in substrate.items():
            assert db(float(noise.parts_substrate[device])) == pytest.approx(db(part), abs=0.01)
        amplifier = sum(sum(pair_) for pair_ in hand.values())
        shares = sum(substrate.values())
        modelled = float(model.pa_rthz(noise.amplifier_a2_hz))
        print(f"\n{name} point at {f / 1e3:g} kHz: amplifier, model "
              f"{db(float(noise.amplifier_a2_hz)):.4f} dB(A2/Hz) "
              f"({modelled:.5f} pA/rtHz), hand "
              f"{db(amplifier):.4f} dB(A2/Hz) ({math.sqrt(amplifier) * 1e12:.5f} pA/rtHz), "
              f"substrate network {100 * shares / amplifier:.1f}% of it, "
              f"pair bench in ngspice {figures[figure]:.5f} pA/rtHz, model over ngspice "
              f"{20 * math.log10(modelled / figures[figure]):+.3f} dB")
        assert db(float(noise.amplifier_a2_hz)) == pytest.approx(db(amplifier), abs=0.01)
        assert abs(20 * math.log10(modelled / figures[figure])) <= check_model.LIMIT_DB
        assert float(noise.op["M1"].gm_id) == pytest.approx(pair["gm_id"], rel=1e-6)
        assert float(noise.op["MT"].gm_id) == pytest.approx(tail["gm_id"], rel=1e-6)


# ----------------------------------------------------------------------------
# Laws
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("r_f", [100e3, 10e6])
def test_rf_part_is_exactly_4kt_over_rf(tt, r_f):
    noise = tt.noise(dataclasses.replace(HAND, r_f_ohm=r_f), np.array(FREQUENCIES))
    assert noise.rf_a2_hz == pytest.approx(np.full(3, 4 * KT / r_f), rel=1e-12, abs=0)
    assert noise.total_a2_hz == pytest.approx(noise.amplifier_a2_hz + 4 * KT / r_f,
                                              rel=1e-12, abs=0)


def test_parts_add_up_and_split_into_thermal_and_flicker(tt):
    noise = tt.noise(HAND, np.array(FREQUENCIES))
    for device in model.DEVICES:
        assert noise.parts[device] == pytest.approx(
            noise.parts_thermal[device] + noise.parts_flicker[device], rel=1e-12, abs=0)
    assert noise.amplifier_a2_hz == pytest.approx(sum(noise.parts.values()), rel=1e-12, abs=0)


def test_doubling_c_dut_raises_each_part_as_y_squared_says(tt):
    f = 5e6
    w = 2 * math.pi * f
    base = tt.noise(HAND, f)
    doubled = tt.noise(dataclasses.replace(HAND, c_dut_f=2 * HAND.c_dut_f), f)
    pair = base.op["M1"]
    g = 1 / HAND.r_f_ohm

    def y2(c_dut, c_device):
        return g**2 + (w * (c_dut + HAND.c_f_f + c_device)) ** 2

    c_dut = HAND.c_dut_f
    shaping = {"M1": float(pair.cgg_f), "M2": float(pair.cgd_f),
               "ML1": float(pair.cgg_f + pair.cgd_f) / 2}
    for device, c_device in shaping.items():
        expected = y2(2 * c_dut, c_device) / y2(c_dut, c_device)
        ratio = float(doubled.parts[device] / base.parts[device])
        assert db(ratio) == pytest.approx(db(expected), abs=0.01)
        assert db(ratio) > 5.0
    assert float(doubled.parts["MT"]) == pytest.approx(float(base.parts["MT"]), rel=1e-12, abs=0)


def y2_at_the_first_cut(f, c_device):
    base = FIRST_CUT.c_dut_f + FIRST_CUT.c_f_f
    return (1 / FIRST_CUT.r_f_ohm) ** 2 + (2 * math.pi * f * (base + c_device)) ** 2


def test_m1_is_shaped_by_c_gg_and_m2_by_c_gd(tt):
    f = 5e6
    noise = tt.noise(dataclasses.replace(FIRST_CUT, pair_well_at_vdd=False), f)
    pair = noise.op["M1"]
    cgg, cgd = float(pair.cgg_f), float(pair.cgd_f)
    assert cgg > 10 * cgd
    assert db(float(noise.transfer["M1"])) == pytest.approx(
        db(y2_at_the_first_cut(f, cgg)), abs=0.02)
    assert db(float(noise.transfer["M2"])) == pytest.approx(
        db(y2_at_the_first_cut(f, cgd)), abs=0.02)

    # Swapped, each misses by far more than the tolerance
    assert abs(db(float(noise.transfer["M1"])) - db(y2_at_the_first_cut(f, cgd))) > 0.5
    assert abs(db(float(noise.transfer["M2"])) - db(y2_at_the_first_cut(f, cgg))) > 0.5


def test_with_the_well_at_vdd_m2_is_shaped_by_c_gb_as_well(tt):
    f = 5e6
    noise = tt.noise(FIRST_CUT, f)
    pair = noise.op["M1"]
    cgg, cgd, cgs, cgb = (float(value) for value in (pair.cgg_f, pair.cgd_f, pair.cgs_f,
                                                     pair.cgb_f))
    beta = float(pair.gmb_s / pair.gm_s)
    second = cgd + cgb + cgs * beta / (1 + beta)
    assert db(float(noise.transfer["M1"])) == pytest.approx(
        db(y2_at_the_first_cut(f, cgg)), abs=0.02)
    assert db(float(noise.transfer["M2"])) == pytest.approx(
        db(y2_at_the_first_cut(f, second)), abs=0.02)
    mirror = cgd + cgb + cgs * (1 + 2 * beta) / (2 * (1 + beta))
    assert db(float(noise.transfer["ML1"] * (pair.gm_s / noise.op["ML1"].gm_s) ** 2)) == \
        pytest.approx(db(y2_at_the_first_cut(f, mirror)), abs=0.02)

    # M2 shaped by C_GD alone, as with the bulk on the source, misses
    assert db(float(noise.transfer["M2"])) - db(y2_at_the_first_cut(f, cgd)) > 0.2


@pytest.mark.parametrize("well_at_vdd", [False, True])
def test_tail_at_low_frequency_follows_5_11(tt, well_at_vdd):
    # With the well at vdd C_GS alone reaches the common source, which each
    # pair device drives with gm + gmb
    f = 50e3
    noise = tt.noise(dataclasses.replace(FIRST_CUT, pair_well_at_vdd=well_at_vdd), f)
    pair, tail = noise.op["M1"], noise.op["MT"]
    if well_at_vdd:
        gate, source = float(pair.cgs_f), float(pair.gm_s + pair.gmb_s)
    else:
        gate, source = float(pair.cgg_f - pair.cgd_f), float(pair.gm_s)
    drain = float((noise.gate_v2_hz["MT"]
                   + noise.parts_flicker["MT"] / noise.transfer["MT"]) * tail.gm_s**2)
    expected = drain * (2 * math.pi * f * gate) ** 2 / (4 * source**2)
    assert db(float(noise.parts["MT"])) == pytest.approx(db(expected), abs=0.01)


def test_without_flicker_only_the_thermal_part_is_left(tt):
    silent = model.Model("tt", TABLES, FIT)
    for device, fit in silent.fits.items():
        silent.fits[device] = dataclasses.replace(
            fit, lengths_um=fit.lengths_um[:1],
            sets=(flicker.Coefficients(0.0, fit.sets[0].af, fit.sets[0].ef),))
    freq = np.array(FREQUENCIES)
    full, quiet = tt.noise(HAND, freq), silent.noise(HAND, freq)
    assert quiet.amplifier_a2_hz == pytest.approx(
        sum(full.parts_thermal.values()), rel=1e-12, abs=0)
    for device in model.DEVICES:
        assert np.all(quiet.parts_flicker[device] == 0)

    # A short pair in moderate inversion is flicker-bound at 50 kHz
    short = tt.noise(dataclasses.replace(HAND, pair_w_um=8.0, pair_l_um=0.5, pair_i_a=13e-6),
                     50e3)
    assert db(float(short.parts_flicker["M1"] / short.parts_thermal["M1"])) > 6


def test_r_dut_adds_its_conductance_and_keeps_its_noise_apart(tt):
    f = 50e3
    w = 2 * math.pi * f
    noise = tt.noise(dataclasses.replace(FIRST_CUT, r_dut_ohm=1e3), f)
    pair = noise.op["M1"]
    g = 1 / FIRST_CUT.r_f_ohm + 1 / 1e3
    c = FIRST_CUT.c_dut_f + FIRST_CUT.c_f_f + float(pair.cgd_f)
    assert db(float(noise.transfer["M2"])) == pytest.approx(db(g**2 + (w * c) ** 2), abs=0.01)
    assert float(noise.rdut_a2_hz) == pytest.approx(4 * KT / 1e3, rel=1e-12, abs=0)
    assert float(noise.total_a2_hz) == pytest.approx(
        float(noise.amplifier_a2_hz + noise.rf_a2_hz), rel=1e-12, abs=0)


def test_m1_c_gd_is_counted_once(tt):
    f = 5e6
    noise = tt.noise(FIRST_CUT, f)
    raised = tt.noise(dataclasses.replace(FIRST_CUT, c_f_f=FIRST_CUT.c_f_f
                                          + float(noise.op["M1"].cgd_f)), f)
    # C_GD of M1 is in C_F already: adding it again must move M1's part
    assert float(raised.transfer["M1"]) > 1.01 * float(noise.transfer["M1"])


def test_feedback_pole_holds_m1_c_gd_beside_c_f(tt):
    pole = float(tt.feedback_pole_hz(FIRST_CUT))
    cgd = float(tt.noise(FIRST_CUT, 50e3).op["M1"].cgd_f)
    assert pole == pytest.approx(1 / (2 * math.pi * 100e3 * (1.5e-12 + cgd)), rel=1e-12)
    assert 50e-15 < cgd < 90e-15
    print(f"\nfeedback pole of the first cut {pole / 1e3:.1f} kHz, C_GD of M1 "
          f"{cgd * 1e15:.2f} fF")


# ----------------------------------------------------------------------------
# Substrate network, gate resistance and induced gate noise
# ----------------------------------------------------------------------------

def test_at_the_tables_own_size_the_white_noise_is_the_tables(tt):
    design = dataclasses.replace(HAND, pair_w_um=TABLE_W_UM, pair_i_a=2e-6,
                                 mirror_w_um=TABLE_W_UM, tail_w_um=TABLE_W_UM,
                                 tail_l_um=8.0)
    noise = tt.noise(design, 50e3)
    for device in ("M1", "ML1", "MT"):
        op = noise.op[device]
        assert float(op.fingers) == 1
        assert float(noise.gate_v2_hz[device]) == pytest.approx(
            float(4 * KT * op.gamma / op.gm_s), rel=1e-12, abs=0), device


def test_substrate_noise_at_the_gate_stays_as_fingers_are_added(tt):
    widths = np.array([10.0, 100.0, 1000.0, 10000.0])
    design = dataclasses.replace(HAND, pair_w_um=widths, pair_l_um=0.4,
                                 pair_i_a=widths * 35e-9)
    noise = tt.noise(design, 50e3)
    op = noise.op["M1"]
    substrate = 4 * KT * op.r_sub_ohm * (op.gmb_s / op.gm_s) ** 2
    assert op.fingers == pytest.approx(widths / 10)
    assert op.r_sub_ohm == pytest.approx(np.full(4, 300.0))
    assert substrate == pytest.approx(np.full(4, substrate[0]), rel=1e-9, abs=0)

    # The channel falls as 1/W, so the network's share of the white noise rises
    share = substrate / noise.gate_v2_hz["M1"]
    assert share[0] < 0.01 and share[-1] > 0.3
    assert np.all(np.diff(share) > 0)


def test_substrate_share_is_small_at_the_first_cut_and_large_at_an_optimum(tt):
    freq = np.array(FREQUENCIES)
    shares = {}
    for name, design in (("first cut", FIRST_CUT), ("optimum", OPTIMUM)):
        noise = tt.noise(design, freq)
        shares[name] = sum(noise.parts_substrate.values()) / noise.amplifier_a2_hz
        print(f"\nsubstrate network at the {name}: "
              + ", ".join(f"{f / 1e3:g} kHz {100 * share:.1f}%"
                          for f, share in zip(FREQUENCIES, shares[name])))
    assert np.all((shares["first cut"] > 0.01) & (shares["first cut"] < 0.08))
    assert np.all(shares["optimum"] > 0.3)


def test_mirror_and_tail_bulks_follow_their_channel(tt):
    noise = tt.noise(WIDE, np.array(FREQUENCIES))
    for device in ("ML1", "ML2", "MT"):
        op = noise.op[device]
        assert noise.transfer_bulk[device] == pytest.approx(
            noise.transfer[device] * (op.gmb_s / op.gm_s) ** 2, rel=1e-12, abs=0)
        assert noise.transfer_gate[device] == pytest.approx(
            noise.transfer[device], rel=1e-12, abs=0)
        assert noise.transfer_channel[device] == pytest.approx(noise.transfer[device],
                                                               rel=1e-12, abs=0)


def test_m1_bulk_reaches_the_input_through_c_gb_as_well(tt):
    f = 5e6
    noise = tt.noise(OPTIMUM, f)
    op = noise.op["M1"]
    through_gmb = float(noise.transfer["M1"] * (op.gmb_s / op.gm_s) ** 2)
    assert float(noise.transfer_bulk["M1"]) > 2 * through_gmb
    assert float(noise.transfer_bulk["M2"]) == pytest.approx(
        float(noise.transfer["M2"] * (op.gmb_s / op.gm_s) ** 2), rel=0.05)


def test_induced_gate_noise_lowers_m1_of_a_wide_pair(tt):
    noise = tt.noise(WIDE, np.array(FREQUENCIES))
    ratio = noise.transfer_channel["M1"] / noise.transfer["M1"]
    assert np.all(ratio < 1) and np.all(ratio[1:] < 0.97)
    assert np.all(ratio > 1 - float(noise.op["M1"].cigid) ** 2)
    quiet = model.Model("tt", TABLES, FIT)
    lookup = quiet.lookups["sg13_hv_pmos"]
    lookup.noise["cigid"] = np.zeros_like(lookup.noise["cigid"])
    plain = quiet.noise(WIDE, np.array(FREQUENCIES))
    assert plain.transfer_channel["M1"] == pytest.approx(plain.transfer["M1"], rel=1e-12, abs=0)


def test_model_fingers_are_those_of_the_bench():
    for w_um in (0.5, 9.99, 10.0, 10.01, 400.0, 17507.0):
        assert float(kit.fingers(pair_bench.PAIR, w_um)) == pair_bench.fingers(w_um)


NOISE_LINE = r"^onoise_n\.xm1\.n(?:sg13_hv_pmos|sg13_hv_nmos)_(\w+) = (\S+)$"

# Device, W, L, gm/ID and corner of the single devices met with ngspice
SINGLE = (
    ("sg13_hv_pmos", 10.0,    0.4, 15.0, "tt"),
    ("sg13_hv_pmos", 100.0,   0.4, 15.0, "tt"),
    ("sg13_hv_pmos", 1000.0,  0.4, 15.0, "tt"),
    ("sg13_hv_pmos", 17500.0, 0.4, 15.0, "tt"),
    ("sg13_hv_pmos", 1000.0,  4.0, 12.0, "tt"),
    ("sg13_hv_pmos", 5.0,     0.4, 15.0, "tt"),
    ("sg13_hv_nmos", 1000.0,  2.0, 12.0, "tt"),
    ("sg13_hv_pmos", 1000.0,  0.4, 15.0, "ss"),
    ("sg13_hv_nmos", 1000.0,  2.0, 12.0, "ff"),
)


@pytest.mark.parametrize("device, w_um, l_um, gm_id, corner", SINGLE)
def test_a_device_meets_its_own_noise_run(tmp_path, device, w_um, l_um, gm_id, corner):
    noise_model = tt_model(corner)
    role = "pair" if device == "sg13_hv_pmos" else "mirror"
    current = float(noise_model.current_a(role, w_um, l_um, gm_id))
    count = int(kit.fingers(device, w_um))
    sign = kit.device(device).polarity
    pin = f"@n.xm1.n{device}"
    freq = 1e6
    deck = "\n".join([
        "* one device at a fixed current, drain noise with gate and bulk held",
        kit.model_line(corner),
        f".temp {kit.corner(corner)[1]:g}",
        f"Vd d 0 dc {sign}",
        "Vg g 0 dc 0 ac 1",
        f"XM1 d g 0 0 {device} w={w_um}u l={l_um}u ng={count} m=1",
        "Hsense out 0 Vd 1",
        ".control",
        f"dc Vg 0 {2.0 * sign} {0.0005 * sign}",
        f"let id = {-sign} * i(Vd)",
        f"meas dc vg_at find v(g) when id={current}",
        "alter Vg dc = $&vg_at",
        "op",
        f"let gm_op = {pin}[gm]",
        'echo "gm_op = $&gm_op"',
        f"noise v(out) Vg lin 1 {freq:g} {freq:g} 1",
        "setplot noise1",
        "print all",
        "let density = onoise_spectrum",
        'echo "density = $&density"',
        ".endc", ".end", ""])
    figures = spice.run(deck, ["gm_op", "density"], tmp_path / "run")
    sources = {}
    for name, value in re.findall(NOISE_LINE, (tmp_path / "run" / "run.log").read_text(),
                                  re.MULTILINE):
        sources[name] = sources.get(name, 0.0) + float(value) ** 2
    gm = figures["gm_op"]
    white = (figures["density"] ** 2 - sources["flicker"]) / gm**2
    substrate = (sources["rbulk"] + sources["rwell"]) / gm**2

    fields = ({"pair_w_um": w_um, "pair_l_um": l_um} if role == "pair"
              else {"mirror_w_um": w_um, "mirror_l_um": l_um})
    noise = noise_model.noise(dataclasses.replace(HAND, pair_i_a=current, **fields), freq)
    name = "M1" if role == "pair" else "ML1"
    op = noise.op[name]
    kt4 = 4 * noise_model.kt
    modelled = float(noise.gate_v2_hz[name])
    modelled_substrate = float(kt4 * op.r_sub_ohm * (op.gmb_s / op.gm_s) ** 2)
    scaled = float(kt4 * op.gamma / op.gm_s)
    print(f"\n{device} {corner} {w_um:g}/{l_um:g} um, {count} fingers, "
          f"{current * 1e6:.4g} uA: white gate-referred PSD at {freq / 1e6:g} MHz, ngspice "
          f"{white:.5e}, model {modelled:.5e} V2/Hz ({100 * (modelled / white - 1):+.2f}%), "
          f"tables scaled with 1/W {100 * (scaled / white - 1):+.1f}%; substrate network "
          f"ngspice {substrate:.5e}, model {modelled_substrate:.5e} V2/Hz "
          f"({100 * (modelled_substrate / substrate - 1):+.2f}%), "
          f"{100 * substrate / white:.1f}% of the white noise")
    assert gm == pytest.approx(float(op.gm_s), rel=0.01)
    assert modelled == pytest.approx(white, rel=0.01, abs=0)
    assert modelled_substrate == pytest.approx(substrate, rel=0.01, abs=0)
    if w_um >= 1000:
        assert scaled < 0.95 * white


BENCH_LINE = r"^onoise_n\.x(m1|m2|ml1|ml2|mt)\.nsg13_hv_[np]mos_(\w+) = (\S+)$"
SUBSTRATE_SOURCES = ("rbulk", "rwell", "rjuns", "rjund")
CHANNEL_SOURCES = ("idid", "igig", "ididedge")


# The largest pair of check-model's grid, where C_GG is three times C_DUT
LONG_PAIR = model.Design(pair_w_um=3000.0, pair_l_um=4.0, pair_i_a=92e-6,
                         mirror_w_um=136.0, mirror_l_um=2.0, tail_w_um=420.0, tail_l_um=1.0,
                         pair_well_at_vdd=False)


# At 5 MHz the long pair is near its f_T of 6.9 MHz, where the bench's
# channel noise of M1 falls about 9% below the model's
@pytest.mark.parametrize("name, design, freq_hz, share", [
    ("700 uA optimum", OPTIMUM, 500e3, 0.1), ("700 uA optimum", OPTIMUM, 5e6, 0.1),
    ("3000/4.0 um pair", LONG_PAIR, 500e3, 0.1), ("3000/4.0 um pair", LONG_PAIR, 5e6, 0.12)])
def test_parts_meet_the_bench_breakdown(tt, tmp_path, name, design, freq_hz, share):
    deck = pair_bench.deck(design, title=f"pair bench, {name}")
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control", "op", f"noise v(fb) Iin lin 1 {freq_hz:g} {freq_hz:g} 1", "setplot noise1",
        "print all", "let input = inoise_spectrum", "let output = onoise_spectrum",
        'echo "input = $&input"', 'echo "output = $&output"', ".endc", ".end", ""])
    figures = spice.run(deck, ["input", "output"], tmp_path / "run")
    gain = figures["output"] / figures["input"]
    sources = {}
    for device, source, value in re.findall(BENCH_LINE, (tmp_path / "run" / "run.log")
                                            .read_text(), re.MULTILINE):
        key = (device.upper(), source)
        sources[key] = sources.get(key, 0.0) + (float(value) / gain) ** 2
    total = figures["input"] ** 2
    noise = tt.noise(design, freq_hz)

    lines = []
    for device in model.DEVICES:
        simulated = {
            "substrate": sum(sources.get((device, name), 0.0) for name in SUBSTRATE_SOURCES),
            "gate": sources[device, "rgate"],
            "channel": sum(sources.get((device, name), 0.0) for name in CHANNEL_SOURCES)}
        substrate, gate = (float(noise.parts_substrate[device]),
                           float(noise.parts_gate[device]))
        modelled = {"substrate": substrate, "gate": gate,
                    "channel": float(noise.parts_thermal[device]) - substrate - gate}
        lines.append(f"{device} " + ", ".join(
            f"{part} {100 * simulated[part] / total:.2f}%/{100 * modelled[part] / total:.2f}%"
            for part in simulated))
        for part in simulated:
            assert modelled[part] == pytest.approx(simulated[part], abs=0.01 * total,
                                                   rel=share), (device, part)
    difference = 10 * math.log10(float(noise.amplifier_a2_hz) / total)
    channel = float(noise.parts_thermal["M1"] - noise.parts_substrate["M1"]
                    - noise.parts_gate["M1"])
    plain = channel * float(noise.transfer["M1"] / noise.transfer_channel["M1"])
    print(f"\n{name} at {freq_hz / 1e3:g} kHz, share of the bench's noise, ngspice/model: "
          + "; ".join(lines) + f"; M1's channel without its induced gate noise "
          f"{100 * plain / total:.2f}%; amplifier {figures['input'] * 1e12:.4f} pA/rtHz in "
          f"ngspice, model over ngspice {difference:+.2f} dB")
    assert abs(difference) < 0.3


_MODELS = {}


def tt_model(corner):
    """The model at a corner, loaded once."""
    if corner not in _MODELS:
        _MODELS[corner] = model.Model(corner, TABLES, FIT)
    return _MODELS[corner]


# ----------------------------------------------------------------------------
# The model's algebra against ngspice on its own small-signal circuit
# ----------------------------------------------------------------------------

# The pair's bulks on the common source at the first cut and a long pair,
# and on vdd at a narrow pair and at check-model's 700 uA optimum, whose
# C_GG exceeds C_DUT
SMALL_SIGNAL = {
    "first_cut":   dataclasses.replace(FIRST_CUT, pair_well_at_vdd=False),
    "long_pair":   model.Design(200.0, 4.0, 5e-6, 40.0, 4.0, 70.0, 2.0,
                                pair_well_at_vdd=False),
    "narrow_well": dataclasses.replace(HAND, pair_well_at_vdd=True),
    "wide_well":   check_model.point(*check_model.OPTIMA[2], well_at_vdd=True).design,
}


def small_signal_misses(tt, folder, design, freq_hz, well_at_vdd):
    """Model less an .ac run of the small-signal circuit, in dB, per weight."""
    noise = tt.noise(design, freq_hz)
    pair, load, tail = noise.op["M1"], noise.op["ML1"], noise.op["MT"]
    deck = model_cases.small_signal_deck(
        float(pair.gm_s), float(pair.cgg_f), float(pair.cgd_f), float(load.gm_s), design,
        freq_hz, pair_cgb=float(pair.cgb_f), pair_gmb=float(pair.gmb_s),
        pair_c_ig=float(pair.c_ig_f), well_at_vdd=well_at_vdd)
    figures = spice.run(deck, model_cases.names(), folder)
    gm = {"M1": pair.gm_s, "M2": pair.gm_s, "ML1": load.gm_s, "ML2": load.gm_s,
          "MT": tail.gm_s}

    def simulated(name):
        return (figures[name] / figures["z"]) ** 2

    misses = {}
    for device in model.DEVICES:
        misses[device] = db(float(noise.transfer[device] / gm[device] ** 2)) - db(
            simulated(device.lower()))
    for device, run in (("M1", "1"), ("M2", "2")):
        misses[f"{device} bulk"] = db(float(noise.transfer_bulk[device])) - db(
            simulated(f"b{run}"))
        misses[f"{device} gate"] = db(float(noise.transfer_gate[device])) - db(
            simulated(f"g{run}"))

        # The correlated share alone, from the channel's transfer
        c2 = float(pair.cigid) ** 2
        correlated = (float(noise.transfer_channel[device])
                      - (1 - c2) * float(noise.transfer[device])) / c2
        misses[f"{device} induced"] = db(correlated / float(pair.gm_s) ** 2) - db(
            simulated(f"c{run}"))
    return misses


@pytest.mark.parametrize("name", list(SMALL_SIGNAL))
@pytest.mark.parametrize("freq_hz", [50e3, 5e6])
def test_transfers_meet_an_ac_run_of_the_small_signal_circuit(tt, tmp_path, name, freq_hz):
    design = SMALL_SIGNAL[name]
    well = design.pair_well_at_vdd
    misses = small_signal_misses(tt, tmp_path / "run", design, freq_hz, well)
    print(f"\nsmall-signal circuit, {name}, {'well at vdd' if well else 'bulk on source'}, "
          f"at {freq_hz / 1e3:g} kHz, model less ngspice (dB): "
          + ", ".join(f"{device} {miss:+.5f}" for device, miss in misses.items()))
    for device, miss in misses.items():
        assert abs(miss) < 0.02, device


@pytest.mark.parametrize("well_at_vdd", [False, True])
def test_the_other_form_of_the_small_signal_circuit_misses(tt, tmp_path, well_at_vdd):
    design = dataclasses.replace(SMALL_SIGNAL["wide_well"], pair_well_at_vdd=well_at_vdd)
    misses = small_signal_misses(tt, tmp_path / "run", design, 5e6, not well_at_vdd)
    print(f"\nsmall-signal circuit of the other form, model "
          f"{'well at vdd' if well_at_vdd else 'bulk on source'} at 5 MHz, model less "
          f"ngspice (dB): " + ", ".join(f"{device} {miss:+.3f}"
                                        for device, miss in misses.items()))
    assert max(abs(miss) for miss in misses.values()) > 1.0


# ----------------------------------------------------------------------------
# Operating point against ngspice
# ----------------------------------------------------------------------------

def test_pair_operating_point_meets_an_op_of_the_device(tt, tmp_path):
    w_um, l_um, current = 20.0, 1.2, 10e-6
    deck = "\n".join([
        "* pair device at a fixed current",
        kit.model_line("tt"),
        ".temp 27",
        "Vd d 0 dc -1.0 ac 0",
        "Vg g 0 dc -0.8 ac 0",
        f"XM1 d g 0 0 sg13_hv_pmos w={w_um}u l={l_um}u ng=2 m=1",
        ".control",
        "dc Vg -0.2 -2.0 -0.0005",
        "let id = i(Vd)",
        f"meas dc vg_at find v(g) when id={current}",
        "alter Vg dc = $&vg_at",
        "op",
        "let id_op = i(Vd)",
        "let gm_op = @n.xm1.nsg13_hv_pmos[gm]",
        'echo "id_op = $&id_op"',
        'echo "gm_op = $&gm_op"',
        "alter Vg ac = 1",
        "ac lin 1 100k 100k",
        "let cgg = -imag(i(Vg))/(2*pi*1e5)",
        'echo "cgg = $&cgg"',
        ".endc", ".end", ""])
    figures = spice.run(deck, ["id_op", "gm_op", "cgg"], tmp_path / "run")
    assert figures["id_op"] == pytest.approx(current, rel=0.01)

    point = tt.operating_points(model.Design(w_um, l_um, figures["id_op"], 40.0, 4.0,
                                             70.0, 2.0, pair_well_at_vdd=False))["pair"]
    gm, cgg = float(point.gm_s), float(point.cgg_f)
    print(f"\npair op sg13_hv_pmos {w_um:g}/{l_um:g} um at {figures['id_op'] * 1e6:.4f} uA: "
          f"gm model {gm * 1e6:.4f} uS, ngspice {figures['gm_op'] * 1e6:.4f} uS; "
          f"C_GG model {cgg * 1e15:.4f} fF, ngspice {figures['cgg'] * 1e15:.4f} fF")
    assert gm == pytest.approx(figures["gm_op"], rel=0.03)
    assert cgg == pytest.approx(figures["cgg"], rel=0.03, abs=0)


def test_pair_at_its_own_vsb_meets_an_op_of_the_bench_with_the_well_at_vdd(tt, tmp_path):
    design = model.Design.from_json(ROOT / "design" / "tia.json")
    assert design.pair_well_at_vdd is True
    figures = spice.run(pair_bench.deck(design, title="first cut"), pair_bench.figures(),
                        tmp_path / "run", name="pair bench of the first cut, well at vdd")

    # The model at M1's own current in the bench, whose V_SD is V_SG, near 1.0 V
    point = tt.operating_points(dataclasses.replace(design, pair_i_a=figures["id_m1"]))["pair"]
    bench_gm_id = figures["gm_m1"] / figures["id_m1"]
    print(f"\nfirst cut, well at vdd, M1 at {figures['id_m1'] * 1e6:.4f} uA: gm/ID model "
          f"{float(point.gm_id):.4f}, ngspice {bench_gm_id:.4f} 1/V; V_SB model "
          f"{float(point.vsb_v):.4f}, ngspice {figures['vsb_m1']:.4f} V; V_SG model "
          f"{float(point.vgs_v):.4f}, ngspice {figures['vsg_m1']:.4f} V")
    assert float(point.gm_id) == pytest.approx(bench_gm_id, rel=0.01)
    assert float(point.vsb_v) == pytest.approx(figures["vsb_m1"], abs=0.005)
    assert float(point.vgs_v) == pytest.approx(figures["vsg_m1"], abs=0.005)


# The first cut and check-model's 100 uA optimum, each with the pair's well at vdd
OWN_VSB = {
    "first_cut":  model.Design.from_json(ROOT / "design" / "tia.json"),
    "optimum_100": check_model.point(*check_model.OPTIMA[0], well_at_vdd=True).design,
}
SMALL_SIGNAL_TOLERANCE = 0.02


def within_tolerance(modelled, simulated):
    return abs(modelled / simulated - 1) <= SMALL_SIGNAL_TOLERANCE


@pytest.mark.parametrize("name", list(OWN_VSB))
def test_pair_small_signal_at_its_own_vsb_meets_ngspice(tt, tmp_path, name):
    design = OWN_VSB[name]
    assert design.pair_well_at_vdd is True
    bench = spice.run(pair_bench.deck(design, title=name), pair_bench.figures(),
                      tmp_path / "bench", name=f"pair bench at {name}, well at vdd")
    alone = spice.run(model_cases.pair_op_deck(design, bench), model_cases.pair_op_names(),
                      tmp_path / "m1", name=f"M1 alone at the bias of {name}")

    # M1 alone carries the bench's current at the bench's V_SB
    assert alone["id"] == pytest.approx(bench["id_m1"], rel=1e-3)
    assert alone["gm"] == pytest.approx(bench["gm_m1"], rel=1e-3)
    assert bench["vsb_m1"] > 0.4

    # The model at that current, solving its own V_SB
    point = tt.operating_points(dataclasses.replace(design, pair_i_a=alone["id"]))["pair"]
    assert bool(point.in_tables)
    overlap = alone["cgg_ac"] - alone["cgg_op"]
    simulated = {"gm": alone["gm"], "gmb": alone["gmb"], "C_GS": alone["cgs"],
                 "C_GB": alone["cgg"] + overlap - alone["cgs"] - alone["cgd"],
                 "C_GD": alone["cgd"]}
    modelled = {"gm": float(point.gm_s), "gmb": float(point.gmb_s),
                "C_GS": float(point.cgs_f), "C_GB": float(point.cgb_f),
                "C_GD": float(point.cgd_f)}
    scale = {"gm": (1e6, "uS"), "gmb": (1e6, "uS"), "C_GS": (1e15, "fF"),
             "C_GB": (1e15, "fF"), "C_GD": (1e15, "fF")}
    print(f"\n{name}, well at vdd, M1 at {alone['id'] * 1e6:.4f} uA, V_SB model "
          f"{float(point.vsb_v):.4f}, bench {bench['vsb_m1']:.4f} V; gate-bulk overlap "
          f"{overlap * 1e15:.3f} fF; model/ngspice: " + ", ".join(
              f"{key} {modelled[key] * scale[key][0]:.2f}/{simulated[key] * scale[key][0]:.2f} "
              f"{scale[key][1]} ({100 * (modelled[key] / simulated[key] - 1):+.2f}%)"
              for key in modelled))
    for key in modelled:
        assert within_tolerance(modelled[key], simulated[key]), key

    # A factor of 2 on either body term, up or down, is caught
    for key in ("gmb", "C_GB"):
        for factor in (2.0, 0.5):
            assert not within_tolerance(factor * modelled[key], simulated[key]), (key, factor)


# ----------------------------------------------------------------------------
# The pair at its own V_SB
# ----------------------------------------------------------------------------

def hand_gm_id(table, l_um, density, vsb_v):
    """gm/ID at a current density and |V_SB|, by brentq on DeviceTable.at."""
    target = math.log(density)
    reach = [gm_id for gm_id in tables.GM_ID_GRID if _reaches(table, gm_id, l_um, vsb_v)]
    return brentq(lambda g: math.log(table.at("dc_id_w_a_um", g, l_um, vsb_v=vsb_v)) - target,
                  reach[0], reach[-1], xtol=1e-12)


def _reaches(table, gm_id, l_um, vsb_v):
    try:
        table.at("dc_id_w_a_um", gm_id, l_um, vsb_v=vsb_v)
        return True
    except tables.TableError:
        return False


def test_vsb_solve_meets_a_hand_root(tt):
    table = tables.DeviceTable.load("sg13_hv_pmos", "tt", TABLES)
    design = FIRST_CUT
    density = design.pair_i_a / design.pair_w_um
    supply = design.vdd_v - design.vref_v

    def source_gate(vsb_v):
        gm_id = hand_gm_id(table, design.pair_l_um, density, vsb_v)
        return table.at("dc_vgs_v", gm_id, design.pair_l_um, vsb_v=vsb_v)

    # The tables' own root, V_SB and V_SG read between swept V_SB at one gm/ID
    root = brentq(lambda v: v + source_gate(v) - supply, table.vsb[0], table.vsb[-1],
                  xtol=1e-12)

    # The model's root, linear between the swept V_SB around it
    excess = [v + source_gate(v) - supply for v in table.vsb]
    lower = next(k for k in range(len(excess) - 1) if excess[k] <= 0 <= excess[k + 1])
    share = excess[lower] / (excess[lower] - excess[lower + 1])
    nodes = table.vsb[lower], table.vsb[lower + 1]
    linear = nodes[0] + share * (nodes[1] - nodes[0])
    gm_id = ((1 - share) * hand_gm_id(table, design.pair_l_um, density, nodes[0])
             + share * hand_gm_id(table, design.pair_l_um, density, nodes[1]))

    point = tt.operating_points(design)["pair"]
    print(f"\nfirst cut, well at vdd: V_SB by brentq {root:.6f} V, linear between "
          f"{nodes[0]:g} and {nodes[1]:g} V {linear:.6f} V, model {float(point.vsb_v):.6f} V; "
          f"gm/ID at the brentq root {hand_gm_id(table, design.pair_l_um, density, root):.4f}, "
          f"model {float(point.gm_id):.4f} 1/V")
    assert float(point.vsb_v) == pytest.approx(linear, abs=1e-9)
    assert float(point.gm_id) == pytest.approx(gm_id, rel=1e-9)
    assert float(point.vsb_v) == pytest.approx(root, abs=1e-3)
    assert float(point.gm_id) == pytest.approx(
        hand_gm_id(table, design.pair_l_um, density, root), rel=1e-3)
    assert float(point.vsb_v + point.vgs_v) == pytest.approx(supply, abs=1e-12)
    assert 0.4 < float(point.vsb_v) < 0.8


def test_vsb_is_zero_with_the_bulk_on_the_source(tt):
    table = tables.DeviceTable.load("sg13_hv_pmos", "tt", TABLES)
    flags = np.array([False, True])
    point = tt.operating_points(dataclasses.replace(FIRST_CUT, pair_well_at_vdd=flags))["pair"]
    alone = tt.lookups["sg13_hv_pmos"].point(FIRST_CUT.pair_w_um, FIRST_CUT.pair_l_um,
                                             FIRST_CUT.pair_i_a)
    assert point.vsb_v[0] == 0.0 and point.vsb_v[1] > 0.4
    for field in ("gm_id", "vgs_v", "cgg_f", "gmb_s", "gamma", "cigid", "c_ig_f"):
        assert getattr(point, field)[0] == pytest.approx(float(getattr(alone, field)),
                                                         rel=1e-12, abs=0), field
    gm_id = float(point.gm_id[0])
    assert float(point.vgs_v[0]) == pytest.approx(
        table.at("dc_vgs_v", gm_id, FIRST_CUT.pair_l_um, vsb_v=0.0), rel=1e-9)

    # The body effect raises V_SG and, at this current, gm/ID
    assert point.vgs_v[1] > point.vgs_v[0] + 0.2
    assert point.gm_id[1] > point.gm_id[0]


def test_vsb_solve_broadcasts(tt):
    widths = np.array([[100.0], [400.0]])
    currents = np.array([10e-6, 50e-6, 200e-6])
    design = dataclasses.replace(FIRST_CUT, pair_w_um=widths, pair_i_a=currents)
    point = tt.operating_points(design)["pair"]
    assert point.vsb_v.shape == (2, 3)
    for row, width in enumerate(widths[:, 0]):
        for column, current in enumerate(currents):
            one = tt.operating_points(dataclasses.replace(
                FIRST_CUT, pair_w_um=width, pair_i_a=current))["pair"]
            for field in ("vsb_v", "vgs_v", "gm_id", "cgg_f", "gamma"):
                assert getattr(point, field)[row, column] == pytest.approx(
                    float(getattr(one, field)), rel=1e-12, abs=0), field


@pytest.mark.parametrize("vref_v, wanted", [(2.6, r"-0\.\d\d"), (0.3, r"1\.\d\d")],
                         ids=["below_zero", "above_the_table"])
def test_vsb_outside_the_table_is_nan_and_strict_refuses(tt, vref_v, wanted):
    design = dataclasses.replace(HAND, pair_well_at_vdd=np.array([True, False]),
                                 vref_v=vref_v)
    noise = tt.noise(design, 50e3)
    assert list(noise.op["M1"].in_tables) == [False, True]
    assert list(noise.in_tables) == [False, True]
    assert np.isnan(noise.op["M1"].vsb_v[0]) and noise.op["M1"].vsb_v[1] == 0.0
    for device in model.DEVICES:
        assert np.isnan(noise.parts[device][0]) and np.isfinite(noise.parts[device][1])
    assert np.isnan(noise.amplifier_a2_hz[0]) and np.isnan(noise.total_a2_hz[0])
    with pytest.raises(model.ModelError, match=rf"pair \(sg13_hv_pmos tt\) at W = 20 um, "
                       rf"L = 1\.2 um, .*: the pair's V_SB would be {wanted} V, outside the "
                       r"table's 0 to 1\.2 V"):
        tt.noise(design, 50e3, strict=True)


@pytest.fixture(scope="module")
def fs():
    return model.Model("fs", TABLES, FIT)


def long_pair(current, vref_v=model.VREF_V):
    """A pair 10/8 um with its well at vdd; the mirror and the tail scale with
    the current, so that they stay in their tables."""
    return dataclasses.replace(HAND, pair_w_um=10.0, pair_l_um=8.0, pair_i_a=current,
                               mirror_w_um=current / 1e-7, tail_w_um=current / 1e-7,
                               vref_v=vref_v, pair_well_at_vdd=True)


def test_a_strongly_inverted_pair_beyond_the_table_is_refused_for_its_vsb(fs):
    # 2 uA/um at 8 um lies past the strong-inversion end at every swept V_SB,
    # and V_SG there at V_SB = 0 already passes vdd - vref
    lookups = fs.swept["sg13_hv_pmos"]
    assert not any(bool(lookup.gm_id(8.0, 2e-6)[1]) for lookup in lookups)
    vgs, side = lookups[0].edge(8.0, 2e-6)
    assert int(side) == 1 and float(vgs) > model.VDD_V - model.VREF_V

    design = long_pair(20e-6)
    noise = fs.noise(design, 50e3)
    assert not noise.op["M1"].in_tables and np.isnan(noise.total_a2_hz)
    with pytest.raises(model.ModelError, match=(
            r"pair \(sg13_hv_pmos fs\) at W = 10 um, L = 8 um, I_D = 2e-05 A, "
            r"I_D/W = 2e-06 A/um: the pair's V_SB would lie below 0 V, outside the "
            r"table's 0 to 1\.2 V$")):
        fs.noise(design, 50e3, strict=True)


# Past the strong-inversion end V_SG at the end is a floor of the pair's, at
# V_SB = 0; past the weak-inversion end a ceiling, at V_SB = 1.2 V. vdd - vref
# just past that bound settles the root outside the table, just within it not.
@pytest.mark.parametrize("current, side, wording", [
    (20e-6, 1, "below 0 V"), (1e-10, -1, r"above 1\.2 V")], ids=["strong", "weak"])
@pytest.mark.parametrize("settled", [True, False], ids=["past", "within"])
def test_the_end_of_the_reach_bounds_the_vsb(fs, current, side, wording, settled):
    lookups = fs.swept["sg13_hv_pmos"]
    node = lookups[0] if side > 0 else lookups[-1]
    vgs, found = node.edge(8.0, current / 10.0)
    assert int(found) == side
    bound = node.vsb_v + float(vgs)
    supply = bound - side * 1e-6 if settled else bound + side * 1e-6
    design = long_pair(current, vref_v=model.VDD_V - supply)
    assert not fs.noise(design, 50e3).op["M1"].in_tables
    reason = (rf"the pair's V_SB would lie {wording}, outside the table's 0 to 1\.2 V$"
              if settled else "no gm/ID of the table gives that current density")
    with pytest.raises(model.ModelError, match=reason):
        fs.noise(design, 50e3, strict=True)


# 1.4 uA/um at 8 um, reached at every swept V_SB, with vref putting the
# pair's V_SB a hair above or below 0
@pytest.mark.parametrize("step, inside", [(-1e-6, True), (1e-6, False)],
                         ids=["just_inside", "just_below_zero"])
def test_vsb_just_below_the_table_at_fs_is_refused(fs, step, inside):
    lookups = fs.swept["sg13_hv_pmos"]
    assert all(bool(lookup.gm_id(8.0, 1.4e-6)[1]) for lookup in lookups)
    at_zero = float(lookups[0].point(10.0, 8.0, 14e-6).vgs_v)
    design = long_pair(14e-6, vref_v=model.VDD_V - at_zero + step)

    noise = fs.noise(design, 50e3)
    assert bool(noise.op["M1"].in_tables) is inside
    if inside:
        assert 0 < float(noise.op["M1"].vsb_v) < 1e-5
        assert np.isfinite(noise.total_a2_hz)
        fs.noise(design, 50e3, strict=True)
        return
    with pytest.raises(model.ModelError, match=r"L = 8 um, .*: the pair's V_SB would be "
                                               r"-0\.00 V, outside the table's 0 to 1\.2 V$"):
        fs.noise(design, 50e3, strict=True)


def test_pair_table_without_a_vsb_axis_fails(tmp_path):
    shutil.copy(TABLES / "sg13_hv_nmos_tt.npz", tmp_path)
    arrays = tables.read("sg13_hv_pmos", "tt", TABLES)
    for key in (*tables.DC_KEYS, *tables.LENGTH_KEYS, "dc_vsb_v"):
        arrays[key] = arrays[key][:1]
    kept = arrays["noise_vsb_v"] == 0
    for key in (*tables.NOISE_KEYS, "noise_svg_v2_hz"):
        arrays[key] = arrays[key][kept]
    tables.write(arrays, tables.path("sg13_hv_pmos", "tt", tmp_path))
    tables.read("sg13_hv_pmos", "tt", tmp_path)
    with pytest.raises(model.ModelError, match="holds V_SB = 0 alone"):
        model.Model("tt", tmp_path, FIT)


# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

def test_look_up_meets_the_tables_forward_and_back(tt):
    table = tables.DeviceTable.load("sg13_hv_nmos", "tt", TABLES)
    lookup = tt.lookups["sg13_hv_nmos"]
    draw = np.random.default_rng(7)
    lengths = np.exp(draw.uniform(np.log(0.45), np.log(8.0), 60))
    gm_ids = draw.uniform(6.0, 20.0, 60)
    density = lookup.density(lengths, gm_ids)
    found, reached, *_ = lookup.gm_id(lengths, density)
    assert reached.all()
    assert found == pytest.approx(gm_ids, rel=1e-9)
    for l_um, gm_id, value in zip(lengths, gm_ids, density):
        assert value == pytest.approx(table.at("dc_id_w_a_um", gm_id, l_um), rel=1e-9)


@pytest.mark.parametrize("vsb_v", [0.0, 0.8, 1.2])
def test_pair_look_up_meets_the_tables_at_a_swept_vsb(tt, vsb_v):
    table = tables.DeviceTable.load("sg13_hv_pmos", "tt", TABLES)
    lookup = tt.swept["sg13_hv_pmos"][list(table.vsb).index(vsb_v)]
    assert lookup.vsb_v == vsb_v
    draw = np.random.default_rng(11)
    lengths = np.exp(draw.uniform(np.log(0.4), np.log(8.0), 40))
    gm_ids = draw.uniform(4.0, 22.0, 40)
    density = lookup.density(lengths, gm_ids)
    located = lookup.gm_id(lengths, density)
    assert located[1].all()
    assert located[0] == pytest.approx(gm_ids, rel=1e-9)
    values, _ = lookup.values(lengths, located)
    for index, (l_um, gm_id) in enumerate(zip(lengths, gm_ids)):
        assert density[index] == pytest.approx(
            table.at("dc_id_w_a_um", gm_id, l_um, vsb_v=vsb_v), rel=1e-9)
        assert values["dc_vgs_v"][index] == pytest.approx(
            table.at("dc_vgs_v", gm_id, l_um, vsb_v=vsb_v), rel=1e-9)
        assert values["dc_cgg_f"][index] * 10.0 == pytest.approx(
            table.at("dc_cgg_f", gm_id, l_um, vsb_v=vsb_v), rel=1e-9, abs=0)


def test_current_at_a_vsb_that_is_not_swept_fails(tt):
    assert float(tt.current_a("pair", 10.0, 1.0, 12.0, vsb_v=0.8)) > 0
    with pytest.raises(model.ModelError, match="V_SB = 0.5 V is not one of the swept"):
        tt.current_a("pair", 10.0, 1.0, 12.0, vsb_v=0.5)


def test_flicker_of_arrays_meets_the_fit_length_by_length(tt):
    fit = tt.fits["sg13_hv_pmos"]
    lengths = np.array([0.3, 0.4, 1.0, 1.2, 2.0, 7.0, 8.0, 9.0])
    together = fit.psd(lengths, 30.0, 5e-6, 7e-5, 50e3)
    assert together.shape == lengths.shape
    for l_um, value in zip(lengths, together):
        assert value == pytest.approx(
            fit.psd(float(l_um), 30.0, 5e-6, 7e-5, 50e3), rel=1e-12, abs=0)


def test_results_broadcast_over_design_and_frequency(tt):
    widths = np.array([10.0, 40.0, 160.0])
    freq = np.array([[50e3], [5e6]])
    noise = tt.noise(dataclasses.replace(HAND, pair_w_um=widths), freq)
    assert noise.amplifier_a2_hz.shape == (2, 3)
    assert noise.op["M1"].gm_s.shape == (3,)
    for row, f in enumerate(freq[:, 0]):
        for column, width in enumerate(widths):
            one = tt.noise(dataclasses.replace(HAND, pair_w_um=width), f)
            assert noise.amplifier_a2_hz[row, column] == pytest.approx(
                float(one.amplifier_a2_hz), rel=1e-12, abs=0)


def test_each_point_takes_the_form_of_its_own_well(tt):
    wells = np.array([True, False, True])
    widths = np.array([400.0, 400.0, 3000.0])
    freq = np.array([[50e3], [5e6]])
    noise = tt.noise(dataclasses.replace(FIRST_CUT, pair_w_um=widths,
                                         pair_well_at_vdd=wells), freq)
    for row, f in enumerate(freq[:, 0]):
        for column, (width, well) in enumerate(zip(widths, wells)):
            one = tt.noise(dataclasses.replace(FIRST_CUT, pair_w_um=width,
                                               pair_well_at_vdd=bool(well)), f)
            for device in model.DEVICES:
                assert noise.parts[device][row, column] == pytest.approx(
                    float(one.parts[device]), rel=1e-12, abs=0), device


def bare_forms(tt, design, kept=()):
    """Each form's weights over the pair's operating point with gmb and C_GB
    set to zero, but for the fields named in kept."""
    values = design.arrays()
    points = tt.operating_points(values)
    pair = points["pair"]
    zero = np.zeros_like(pair.gmb_s)
    bare = dataclasses.replace(pair, gmb_s=zero, cgs_f=pair.cgg_f - pair.cgd_f, cgb_f=zero)
    bare = dataclasses.replace(bare, **{name: getattr(pair, name) for name in kept})
    freq = np.array(FREQUENCIES)
    return [model.transfers({**values, "pair_well_at_vdd": np.array(well)}, freq, bare,
                            points["mirror"], points["tail"]) for well in (False, True)]


def test_both_forms_coincide_without_gmb_and_c_gb(tt):
    source, well = bare_forms(tt, WIDE)
    for on_source, on_vdd in zip(source, well):
        for device in model.DEVICES:
            assert on_vdd[device] == pytest.approx(on_source[device], rel=1e-12, abs=0), device


@pytest.mark.parametrize("kept", [("gmb_s",), ("cgs_f", "cgb_f")], ids=["gmb", "c_gb"])
def test_either_of_gmb_and_c_gb_parts_the_forms(tt, kept):
    source, well = bare_forms(tt, WIDE, kept)
    apart = {device: float(np.max(np.abs(10 * np.log10(well[0][device] / source[0][device]))))
             for device in model.DEVICES}
    print(f"\nforms with {' and '.join(kept)} kept, largest shift of each weight (dB): "
          + ", ".join(f"{device} {shift:.3f}" for device, shift in apart.items()))
    assert max(apart.values()) > 0.1


@pytest.mark.parametrize("reach", [((0, 7), (2, 9)), ((2, 9), (0, 7))],
                         ids=["short_reaches_lower", "long_reaches_lower"])
def test_between_two_lengths_the_narrower_reach_holds(reach):
    lookup = model_cases.lookup(reach)
    middle = math.sqrt(2.0)
    inside = lookup.density(middle, np.array([3.0, 3.01, 7.99, 8.0]))
    beyond = lookup.density(middle, np.array([2.99, 8.01]))
    assert np.isfinite(inside).all()
    assert np.isnan(beyond).all()
    found, reached, *_ = lookup.gm_id(middle, inside)
    assert reached.all() and found == pytest.approx([3.0, 3.01, 7.99, 8.0], rel=1e-9)

    # At a table length only that length's reach counts
    for row, length in enumerate((1.0, 2.0)):
        first, last = reach[row]
        edge = model_cases.GRID[[first, last]]
        assert np.isfinite(lookup.density(length, edge)).all()
        assert np.isnan(lookup.density(length, edge + [-0.01, 0.01])).all()


def test_edge_of_the_reach_gives_v_gs_at_the_end_passed():
    # At 1 um the reach runs from gm/ID 1 to 8 1/V: I_D/W from e^-1 down to
    # e^-8 A/um, V_GS from 1.45 down to 1.10 V
    lookup = model_cases.lookup(((0, 7), (2, 9)))
    top, bottom = math.exp(-1.0), math.exp(-8.0)
    densities = np.array([top * (1 + 1e-9), top, bottom, bottom * (1 - 1e-9), 0.01])
    vgs, side = lookup.edge(1.0, densities)
    assert side.tolist() == [1, 0, 0, -1, 0]
    assert vgs[0] == pytest.approx(1.45, rel=1e-12) and vgs[3] == pytest.approx(1.10, rel=1e-12)
    assert np.isnan(vgs[[1, 2, 4]]).all()

    # A length outside the look-up has no end to pass
    vgs, side = lookup.edge(np.array([0.99, 2.01]), 1.0)
    assert side.tolist() == [0, 0] and np.isnan(vgs).all()


def test_length_just_past_the_tables_is_flagged(tt):
    pmos = tt.lookups["sg13_hv_pmos"]
    top, bottom = pmos.lengths_um[-1], pmos.lengths_um[0]
    for l_um, expected in ((top, True), (top * (1 + 1e-9), False),
                           (bottom, True), (bottom * (1 - 1e-9), False)):
        current = float(tt.current_a("pair", 10.0, min(max(l_um, bottom), top), 10.0))
        noise = tt.noise(dataclasses.replace(HAND, pair_l_um=l_um, pair_w_um=10.0,
                                             pair_i_a=current), 50e3)
        assert bool(noise.op["M1"].in_tables) is expected
        assert bool(np.isfinite(noise.amplifier_a2_hz)) is expected


@pytest.mark.parametrize("role, field", [("mirror", "mirror_l_um"), ("tail", "tail_l_um")])
def test_mirror_or_tail_just_past_the_longest_length_is_flagged(tt, role, field):
    design = dataclasses.replace(HAND, **{field: 8.0 * (1 + 1e-9)})
    noise = tt.noise(design, 50e3)
    devices = {"mirror": ("ML1", "ML2"), "tail": ("MT",)}[role]
    for device in model.DEVICES:
        outside = device in devices
        assert bool(noise.op[device].in_tables) is not outside
        assert bool(np.isnan(noise.parts[device])) is outside
    assert np.isnan(noise.amplifier_a2_hz) and np.isnan(noise.total_a2_hz)
    with pytest.raises(model.ModelError, match=f"{role} .* L outside the table"):
        tt.noise(design, 50e3, strict=True)
    assert np.isfinite(tt.noise(dataclasses.replace(HAND, **{field: 8.0}), 50e3)
                       .amplifier_a2_hz)


def test_current_just_past_the_tables_reach_is_nan_and_strict_raises(tt):
    lookup = tt.lookups["sg13_hv_pmos"]
    row = int(np.flatnonzero(np.isclose(lookup.lengths_um, 1.0))[0])
    highest = math.exp(lookup.log_density[row, lookup.low[row]]) * 10.0
    lowest = math.exp(lookup.log_density[row, lookup.high[row]]) * 10.0
    cases = ((highest, True), (highest * (1 + 1e-9), False),
             (lowest, True), (lowest * (1 - 1e-9), False))
    for current, expected in cases:
        # Mirror and tail scaled with the current, so that they stay in their tables
        design = dataclasses.replace(HAND, pair_w_um=10.0, pair_l_um=1.0, pair_i_a=current,
                                     mirror_w_um=current / 1e-7, tail_w_um=current / 1e-7)
        noise = tt.noise(design, 50e3)
        assert bool(noise.op["M1"].in_tables) is expected
        assert bool(noise.in_tables) is expected
        for device in model.DEVICES:
            assert bool(np.isnan(noise.parts[device])) is not expected
        if not expected:
            with pytest.raises(model.ModelError, match="pair .* no gm/ID"):
                tt.noise(design, 50e3, strict=True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_strict_names_the_point_beyond_the_tables_in_either_order(tt, order):
    widths = np.array([10.0, 10.0])
    currents = np.array([10e-6, 1.0])[list(order)]
    design = dataclasses.replace(HAND, pair_w_um=widths, pair_l_um=1.0, pair_i_a=currents)
    with pytest.raises(model.ModelError, match="I_D = 1 A"):
        tt.noise(design, 50e3, strict=True)
    noise = tt.noise(design, 50e3)
    assert list(noise.in_tables) == [order[0] == 0, order[1] == 0]


@pytest.fixture(scope="module")
def ff():
    return model.Model("ff", TABLES, FIT)


def pair_at(chip, gm_id):
    """HAND with its pair at 0.4 um and gm/ID, V_SB = 0; the mirror and the tail
    scale with the current, so that they stay in their tables."""
    current = float(chip.current_a("pair", 20.0, 0.4, gm_id))
    return dataclasses.replace(HAND, pair_l_um=0.4, pair_i_a=current,
                               mirror_w_um=current / 1e-7, tail_w_um=current / 1e-7)


def mirror_at(chip, gm_id):
    """HAND with its mirror 200/0.8 um at gm/ID, the pair's current set to match."""
    current = float(chip.current_a("mirror", 200.0, 0.8, gm_id))
    return dataclasses.replace(HAND, mirror_w_um=200.0, mirror_l_um=0.8, pair_i_a=current)


# The pair at V_SB = 0 reaches below gm/ID = 2.5 1/V at tt. Nothing at tt
# reaches past 35 1/V at V_SB = 0, and at ff only sg13_hv_nmos does, so the
# mirror takes the top edge there.
@pytest.mark.parametrize("edge, corner, device, design_at", [
    (flicker.GM_ID_LOW, "tt", "M1", pair_at), (flicker.GM_ID_HIGH, "ff", "ML1", mirror_at)],
    ids=["low", "high"])
def test_flicker_span_ends_just_past_its_limit(request, edge, corner, device, design_at):
    chip = request.getfixturevalue(corner)
    outward = -1 if edge == flicker.GM_ID_LOW else 1
    limit = edge * (1 + outward * flicker.GM_ID_SLACK)
    for gm_id, expected in ((limit * (1 - outward * 1e-6), True),
                            (limit * (1 + outward * 1e-6), False)):
        noise = chip.noise(design_at(chip, gm_id), 50e3)
        assert float(noise.op[device].gm_id) == pytest.approx(gm_id, rel=1e-9)
        assert bool(noise.in_span[device]) is expected
        assert np.isfinite(noise.amplifier_a2_hz)


def test_gamma_is_held_beyond_the_noise_points(tt):
    lookup = tt.lookups["sg13_hv_pmos"]
    table = tables.DeviceTable.load("sg13_hv_pmos", "tt", TABLES)
    row = int(np.flatnonzero(lookup.lengths_um == 2.0)[0])
    edge = float(lookup.gm_id_grid[lookup.gamma_low[row]])
    assert edge < 5.0
    inside = lookup.point(10.0, 2.0, lookup.density(2.0, edge + 0.05) * 10.0)
    beyond = lookup.point(10.0, 2.0, lookup.density(2.0, edge - 0.5) * 10.0)
    assert not inside.gamma_held and beyond.gamma_held
    assert float(beyond.gamma) == pytest.approx(table.gamma(edge, 2.0), rel=1e-9)
    assert not beyond.in_span


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("pair_w_um", 0.0), ("pair_l_um", -1.0), ("pair_i_a", 0.0), ("mirror_w_um", np.nan),
    ("tail_l_um", np.inf), ("r_f_ohm", 0.0), ("c_f_f", -1e-15), ("c_dut_f", -1e-15),
    ("r_dut_ohm", 0.0), ("pair_w_um", "wide"), ("vdd_v", 0.0), ("vdd_v", np.inf),
    ("vref_v", np.nan), ("vref_v", -1.65), ("vdd_v", "high")])
def test_a_bad_design_value_fails(tt, field, value):
    with pytest.raises(model.ModelError, match=field):
        tt.noise(dataclasses.replace(HAND, **{field: value}), 50e3)


@pytest.mark.parametrize("value", [1, 0, 1.0, "vdd", None, np.array([1, 0]),
                                   np.array(["True"])])
def test_a_well_flag_that_is_not_boolean_fails(tt, value):
    with pytest.raises(model.ModelError, match="pair_well_at_vdd .* not True or False"):
        tt.noise(dataclasses.replace(HAND, pair_well_at_vdd=value), 50e3)


@pytest.mark.parametrize("vdd_v, vref_v", [(1.0, 1.65), (1.65, 1.65),
                                           (np.array([3.3, 1.5]), 1.65)])
def test_a_supply_at_or_below_vref_fails(tt, vdd_v, vref_v):
    with pytest.raises(model.ModelError, match="vdd_v holds a supply at or below vref_v"):
        tt.noise(dataclasses.replace(FIRST_CUT, vdd_v=vdd_v, vref_v=vref_v), 50e3)


def test_design_fields_that_do_not_broadcast_fail(tt):
    design = dataclasses.replace(HAND, pair_w_um=np.array([10.0, 20.0]),
                                 pair_l_um=np.array([1.0, 2.0, 4.0]))
    with pytest.raises(model.ModelError, match="do not broadcast"):
        tt.noise(design, 50e3)


def test_zero_capacitance_and_open_r_dut_are_accepted(tt):
    noise = tt.noise(dataclasses.replace(HAND, c_f_f=0.0, c_dut_f=0.0), 50e3)
    assert np.isfinite(noise.amplifier_a2_hz)


@pytest.mark.parametrize("freq", [0.0, -50e3, np.inf, np.nan])
def test_a_bad_frequency_fails(tt, freq):
    with pytest.raises(model.ModelError, match="frequency"):
        tt.noise(HAND, np.array([50e3, freq]))


def test_missing_tables_fail(tmp_path):
    shutil.copy(FIT, tmp_path / "fit.json")
    with pytest.raises(tables.TableError, match="missing"):
        model.Model("tt", tmp_path, tmp_path / "fit.json")


def test_garbled_table_fails(tmp_path):
    for path in TABLES.glob("*_tt.npz"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "sg13_hv_nmos_tt.npz").write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(tables.TableError, match="sg13_hv_nmos_tt"):
        model.Model("tt", tmp_path, FIT)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(flicker.FlickerError, match="missing"):
        model.Model("tt", TABLES, tmp_path / "none.json")


def test_garbled_fit_fails(tmp_path):
    broken = tmp_path / "fit.json"
    broken.write_text(FIT.read_text()[:200])
    with pytest.raises(flicker.FlickerError, match="can't be read"):
        model.Model("tt", TABLES, broken)


def test_fit_without_the_corner_fails(tmp_path):
    data = json.loads(FIT.read_text())
    data["fits"] = [row for row in data["fits"]
                    if not (row["device"] == "sg13_hv_pmos" and row["corner"] == "tt")]
    partial = tmp_path / "fit.json"
    partial.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="no sg13_hv_pmos at tt"):
        model.Model("tt", TABLES, partial)


def test_unknown_corner_fails():
    with pytest.raises(model.ModelError, match="nokit_corner"):
        model.Model("nokit_corner", TABLES, FIT)


def test_a_look_up_whose_density_rises_fails():
    density = np.tile(model_cases.GRID, (2, 1))
    columns = {key: np.zeros_like(density) for key in model.Lookup.COLUMNS}
    with pytest.raises(model.ModelError, match="does not fall"):
        model.Lookup("sg13_hv_pmos", "tt", (1.0, 2.0), model_cases.GRID, density, columns,
                     (1.0, 2.0), np.full(density.shape, 0.8))


def test_a_look_up_with_a_gap_fails():
    density = -np.tile(model_cases.GRID, (2, 1))
    density[0, 4] = np.nan
    columns = {key: np.zeros_like(density) for key in model.Lookup.COLUMNS}
    with pytest.raises(model.ModelError, match="gap"):
        model.Lookup("sg13_hv_pmos", "tt", (1.0, 2.0), model_cases.GRID, density, columns,
                     (1.0, 2.0), np.full(density.shape, 0.8))


# ----------------------------------------------------------------------------
# Design file
# ----------------------------------------------------------------------------

def test_design_file_gives_the_first_cut():
    design = model.Design.from_json(ROOT / "design" / "tia.json")
    assert design == FIRST_CUT


def test_design_file_with_a_wrong_tail_current_fails(tmp_path):
    data = json.loads((ROOT / "design" / "tia.json").read_text())
    data["tail"]["i_ua"] = 90.0
    path = tmp_path / "tia.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="tail 90 uA"):
        model.Design.from_json(path)


def test_design_file_with_an_nmos_pair_fails(tmp_path):
    data = json.loads((ROOT / "design" / "tia.json").read_text())
    data["pair"]["device"] = "sg13_hv_nmos"
    path = tmp_path / "tia.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="the pair is sg13_hv_nmos"):
        model.Design.from_json(path)


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "tia.json"
    path.write_text('{"pair": {"w_um": 4')
    with pytest.raises(model.ModelError, match="can't be read"):
        model.Design.from_json(path)
