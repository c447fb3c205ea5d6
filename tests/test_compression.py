import math

import numpy as np
import pytest

from bolsplit.compression import compression_point, gain_db
from bolsplit.raw import read_raw
from helpers import figures, module, ngspice, write_raw

A1, A3 = 10.0, -600.0
LEVELS = [-40, -30] + list(range(-24, -9, 2))


def available(dbm):
    # peak voltage across a matched load, half the emf
    return math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def expected_p1db():
    # a1 + 3/4 a3 x^2 = a1 10^(-1/20) for the fundamental of the cubic
    peak = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)) * abs(A1 / A3))
    return 10 * math.log10(peak**2 / (2 * 50) / 1e-3)


def cubic_gain(dbm):
    return 20 * math.log10(A1 + 0.75 * A3 * available(dbm) ** 2)


def single_tone(pin, flipped=False, gain=None):
    time = np.arange(24001) * 2.5e-12
    x = available(pin) * np.sin(2 * math.pi * 2.44e9 * time)
    y = 10 ** (gain / 20) * x if gain is not None else A1 * x + A3 * x**3
    sign = -1 if flipped else 1
    return {"time": time, "v(outp)": 1.1 + sign * y / 2, "v(outn)": 1.1 - sign * y / 2, "v(emf)": 2 * x}


def test_closed_form():
    assert expected_p1db() == pytest.approx(-16.17, abs=0.01)
    assert cubic_gain(expected_p1db()) == pytest.approx(20 - 1, abs=1e-9)


@pytest.mark.parametrize("flipped", [False, True])
def test_linear_gain(flipped):
    assert gain_db(single_tone(-30, flipped, gain=21.5), -30) == pytest.approx(21.5, abs=1e-3)


@pytest.mark.parametrize("pin", [-40, -20, -16])
def test_cubic_gain(pin):
    assert gain_db(single_tone(pin), pin) == pytest.approx(cubic_gain(pin), abs=1e-3)


def test_wrong_level():
    with pytest.raises(ValueError):
        gain_db(single_tone(-20), -17)


def test_window_must_hold_whole_samples():
    vectors = single_tone(-20)
    vectors["time"] = vectors["time"] * 1.37
    with pytest.raises(ValueError):
        gain_db(vectors, -20)


@pytest.mark.parametrize("order", [sorted, lambda levels: sorted(levels, reverse=True), lambda levels: levels[3:] + levels[:3]])
def test_compression_point(order):
    gains = {level: cubic_gain(level) for level in order(LEVELS)}
    assert compression_point(gains) == pytest.approx(expected_p1db(), abs=0.05)


def test_first_crossing_after_expansion():
    gains = {-40: 20.0, -20: 20.05, -18: 20.4, -16: 19.5, -14: 18.5, -12: 17.0, -10: 20.2}
    assert compression_point(gains) == pytest.approx(-15.0, abs=1e-9)


def test_never_compresses():
    gains = {level: cubic_gain(level) for level in LEVELS if level <= -20}
    with pytest.raises(ValueError, match="short of 1 dB"):
        compression_point(gains)


def test_small_signal_not_flat():
    gains = {level: cubic_gain(level) for level in LEVELS}
    gains[-40] += 0.5
    with pytest.raises(ValueError, match="not flat"):
        compression_point(gains)


@pytest.mark.parametrize("gains", [{}, {-40: 20.0, -10: 18.0}, {-40: 20.0, -20: float("nan"), -10: 18.0}])
def test_too_few_or_bad_gains(gains):
    with pytest.raises(ValueError):
        compression_point(gains)


def test_end_to_end(tmp_path):
    gains = {}
    for level in LEVELS:
        write_raw(tmp_path / "compression.raw", single_tone(level))
        result = module("compression", tmp_path / "compression.raw", "--pin", level)
        assert result.returncode == 0, result.stderr
        gains[level] = figures(result.stdout)["gain_db"][0]
    assert compression_point(gains) == pytest.approx(expected_p1db(), abs=0.05)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("cut", [1, 800])
def test_truncated_raw(tmp_path, binary, cut):
    write_raw(tmp_path / "compression.raw", single_tone(-20), binary=binary)
    data = (tmp_path / "compression.raw").read_bytes()
    (tmp_path / "compression.raw").write_bytes(data[: len(data) - cut])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "compression.raw")
    result = module("compression", tmp_path / "compression.raw", "--pin", -20)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_missing_raw(tmp_path):
    result = module("compression", tmp_path / "compression.raw", "--pin", -20)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


DECK = """one tone through an ideal cubic
vemf emf 0 dc 0 sin(0 {emf} 2.44g)
rs emf x 50
rl x 0 50
* ngspice takes x ^ 3 of a negative x as abs(x) ^ 3, so the cube is a product
bp outp 0 v = 1.1 + 0.5 * ({a1} * v(x) + {a3} * v(x) * v(x) * v(x))
bn outn 0 v = 1.1 - 0.5 * ({a1} * v(x) + {a3} * v(x) * v(x) * v(x))
.control
set num_threads=1
tran 2.5p 60n 0 1p
linearize v(outp) v(outn) v(emf)
write compression.raw
.endc
.end
"""


def test_ngspice_raw_file(tmp_path):
    pin = -18
    (tmp_path / "tone.cir").write_text(DECK.format(emf=2 * available(pin), a1=A1, a3=A3))
    ngspice(tmp_path / "tone.cir", tmp_path)
    result = module("compression", tmp_path / "compression.raw", "--pin", pin)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"gain_db": [pytest.approx(cubic_gain(pin), abs=0.01)]}
