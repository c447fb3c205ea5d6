import math

import numpy as np
import pytest
import skrf

from bolsplit.rollett import mixed_mode, read_sparam, stability
from helpers import figures, module, ngspice, write_sparam

FREQUENCY = np.array([0.1e9, 2.44e9, 20e9])


def three_port(s11, s21, s12, s22, frequency=FREQUENCY):
    # input on port 0, a purely differential pair on ports 1 and 2
    s = np.zeros((len(frequency), 3, 3), complex)
    s[:, 0, 0] = s11
    s[:, 1, 0], s[:, 2, 0] = s21 / math.sqrt(2), -s21 / math.sqrt(2)
    s[:, 0, 1], s[:, 0, 2] = s12 / math.sqrt(2), -s12 / math.sqrt(2)
    s[:, 1, 1] = s[:, 2, 2] = 0.1 + s22 / 2
    s[:, 1, 2] = s[:, 2, 1] = 0.1 - s22 / 2
    return skrf.Network(f=frequency, f_unit="Hz", s=s, z0=50)


def reorder(network, order):
    return skrf.Network(frequency=network.frequency, s=network.s[:, order][:, :, order], z0=50)


def test_mixed_mode_by_hand():
    two_port = mixed_mode(three_port(0.2, 0.5j, 0.05, -0.3)).s[0]
    assert two_port == pytest.approx(np.array([[0.2, 0.05], [0.5j, -0.3]]), abs=1e-12)


def test_floating_100_ohm_is_a_matched_differential_load():
    # single ended, each side sees 100 ohm in series with the other port's 50 ohm
    s = np.zeros((1, 3, 3))
    s[0, 1:, 1:] = 0.5
    two_port = mixed_mode(skrf.Network(f=[2.44e9], f_unit="Hz", s=s, z0=50))
    assert abs(two_port.s[0, 1, 1]) < 1e-12
    assert two_port.z0[0] == pytest.approx([50, 100])


def test_matched_6_db_attenuator():
    k, delta = stability(three_port(0, 0.5, 0.5, 0))
    assert k == pytest.approx((1 + 0.5**4) / (2 * 0.5**2))
    assert delta == pytest.approx(0.25)


def test_potentially_unstable():
    k, delta = stability(three_port(0.5, 2, 0.2, 0.5))
    assert k == pytest.approx(0.5225 / 0.8)
    assert delta == pytest.approx(0.15)


@pytest.mark.parametrize("order", [[0, 2, 1], [1, 2, 0], [2, 1, 0]])
def test_port_order(order):
    network = three_port(0.5, 2, 0.2, 0.5)
    moved = reorder(network, order)
    position = {old: new for new, old in enumerate(order)}
    assert stability(moved, inp=position[0], outp=position[1], outn=position[2]) == pytest.approx(stability(network))


def test_swapped_outputs_give_the_same_k():
    network = three_port(0.5, 2, 0.2, 0.5)
    assert stability(network, outp=2, outn=1) == pytest.approx(stability(network))


@pytest.mark.parametrize("worst", [0, 2])
def test_lowest_k_in_band(worst):
    frequency = np.array([0.1e9, 2.44e9, 20e9, 25e9])
    s21 = np.array([0.5, 0.5, 0.5, 4.0])
    s21[worst] = 2.0
    k = stability(three_port(0.5, s21, 0.2, 0.5, frequency))[0]
    assert k == pytest.approx(0.5225 / 0.8)


def test_sweep_short_of_the_band():
    with pytest.raises(ValueError):
        stability(three_port(0, 0.5, 0.5, 0, np.array([0.1e9, 2.44e9, 10e9])))


def test_file_round_trip(tmp_path):
    network = three_port(0.5, 2, 0.2, 0.5)
    write_sparam(tmp_path / "sparam.txt", network.f, network.s)
    assert read_sparam(tmp_path / "sparam.txt").s == pytest.approx(network.s, abs=1e-8)
    result = module("rollett", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["k_min"] == pytest.approx([0.5225 / 0.8], abs=1e-6)


def test_folder_from_environment(tmp_path):
    network = three_port(0, 0.5, 0.5, 0)
    write_sparam(tmp_path / "sparam.txt", network.f, network.s)
    result = module("rollett", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert figures(result.stdout)["k_min"] == pytest.approx([2.125], abs=1e-6)


def damaged(tmp_path, change):
    network = three_port(0, 0.5, 0.5, 0)
    write_sparam(tmp_path / "sparam.txt", network.f, network.s)
    text = (tmp_path / "sparam.txt").read_text()
    (tmp_path / "sparam.txt").write_text(change(text))
    return tmp_path / "sparam.txt"


@pytest.mark.parametrize("change", [
    lambda text: text[: len(text) // 2],
    lambda text: text[: text.rindex("\n", 0, len(text) - 1) + 1],
    lambda text: text.replace("e-01", "e-0x", 1),
    lambda text: text.replace(" \n", " nan \n", 1),
    lambda text: "",
])
def test_damaged_file(tmp_path, change):
    with pytest.raises(ValueError):
        stability(read_sparam(damaged(tmp_path, change)))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sparam(tmp_path / "sparam.txt")
    result = module("rollett", tmp_path)
    assert result.returncode != 0
    assert "k_min" not in result.stdout


DECK = """passive 3-port
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
r12 p1 p2 50
r13 p1 p3 100
c23 p2 p3 1p
r3 p3 0 200
.control
set num_threads=1
sp lin 3 1g 3g
wrdata sparam.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
"""


def test_ngspice_sparam_file(tmp_path):
    (tmp_path / "sp.cir").write_text(DECK)
    ngspice(tmp_path / "sp.cir", tmp_path)
    network = read_sparam(tmp_path / "sparam.txt")
    for frequency, s in zip(network.f, network.s):
        y = np.zeros((3, 3), complex)
        for a, b, admittance in [(0, 1, 1 / 50), (0, 2, 1 / 100), (1, 2, 2j * math.pi * frequency * 1e-12)]:
            y[a, a] += admittance
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance
        y[2, 2] += 1 / 200
        expected = (np.eye(3) - 50 * y) @ np.linalg.inv(np.eye(3) + 50 * y)
        assert s == pytest.approx(expected, abs=1e-8)
