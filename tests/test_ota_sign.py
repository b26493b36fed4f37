# ----------------------------------------------------------------------------
# test_ota_sign.py   Sign of the open-loop gain of tia_ota
# ----------------------------------------------------------------------------
from pownoise import netlist, spice

DECK = """* open-loop gain of tia_ota
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {pair}
.include {mirror}
.include {ota}
.include {feedback}

Vdd  vdd  0 3.3
Vss  vss  0 0
Vref vref 0 1.65
Vinn inn  0 dc 1.65 ac 1
Cdut inn  vref 10p
Xota inn out vref vdd vss tia_ota
Xfb  inn out vss tia_feedback

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
ac lin 1 1 1
let gain = real(v(out))
echo "gain = $&gain"
.endc
.end
"""


def open_loop(folder, netlists, pair=None):
    deck = DECK.format(pair=pair or netlists / "tia_pair.spice",
                       mirror=netlists / "tia_mirror.spice",
                       ota=netlists / "tia_ota.spice",
                       feedback=netlists / "tia_feedback.spice")
    return spice.run(deck, ["out_v", "gain"], folder)


def swapped_pair(netlists, folder):
    """The drawn pair with inn and vref exchanged on the gates of M1 and M2."""
    gates = {"inn": "vref", "vref": "inn"}
    lines = []
    for line in (netlists / "tia_pair.spice").read_text().splitlines():
        words = line.split()
        if words[:1] in (["XM1"], ["XM2"]):
            words[2] = gates[words[2]]
            line = " ".join(words)
        lines.append(line)
    path = folder / "tia_pair_swapped.spice"
    path.write_text("\n".join(lines) + "\n")

    devices = netlist.read(path)["tia_pair"].devices
    assert (devices["XM1"].nodes[1], devices["XM2"].nodes[1]) == ("vref", "inn")
    return path


def test_inverting_input_lowers_the_output(tmp_path, netlists):
    figures = open_loop(tmp_path / "run", netlists)
    assert 0.5 < figures["out_v"] < 2.8
    assert figures["gain"] < -10


def test_swapped_gates_raise_the_output(tmp_path, netlists):
    figures = open_loop(tmp_path / "run", netlists, swapped_pair(netlists, tmp_path))
    assert 0.5 < figures["out_v"] < 2.8
    assert figures["gain"] > 10
