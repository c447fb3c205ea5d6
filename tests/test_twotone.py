import math

import numpy as np
import pytest

from bolsplit.raw import read_raw
from bolsplit.twotone import F1, F2, intercepts, iip3_dbm, worst_corner
from helpers import figures, module, ngspice, write_raw

A1, A3 = 4.0, -300.0
PIN = -40.0


def available_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


def expected_iip3():
    return available_dbm(math.sqrt(4 / 3 * abs(A1 / A3)))


def amplitude(dbm):
    return math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def two_tone(pin=PIN, extra=None, flipped=False):
    time = np.arange(25001) * 5e-12
    x = amplitude(pin) * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
    y = A1 * x + A3 * x**3
    if extra:
        # doubles the third-order product at one side
        y += 0.75 * A3 * amplitude(pin) ** 3 * np.cos(2 * math.pi * extra * time)
    sign = -1 if flipped else 1
    return {"time": time, "v(outp)": 0.6 + sign * y / 2, "v(outn)": 0.6 - sign * y / 2}


def output(vectors):
    return vectors["time"], vectors["v(outp)"] - vectors["v(outn)"]


def test_iip3_of_a_cubic():
    assert expected_iip3() == pytest.approx(-7.50, abs=0.01)
    lower, upper = intercepts(*output(two_tone()), PIN)
    assert lower == pytest.approx(expected_iip3(), abs=0.02)
    assert upper == pytest.approx(expected_iip3(), abs=0.02)


def test_flipped_outputs():
    assert iip3_dbm(*output(two_tone(flipped=True)), PIN) == pytest.approx(iip3_dbm(*output(two_tone()), PIN), abs=1e-9)


@pytest.mark.parametrize("side", [2 * F1 - F2, 2 * F2 - F1])
def test_lower_side_reported(side):
    # twice the third-order product on one side lowers that side by 3 dB
    assert iip3_dbm(*output(two_tone(extra=side)), PIN) == pytest.approx(expected_iip3() - 10 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("corners", [{"typ": -5.0, "slow": -9.5}, {"slow": -9.5, "typ": -5.0}])
def test_worst_corner(corners):
    assert worst_corner(corners) == ("slow", -9.5)


@pytest.mark.parametrize("corners", [{}, {"typ": float("nan")}])
def test_worst_corner_without_values(corners):
    with pytest.raises(ValueError):
        worst_corner(corners)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    write_raw(tmp_path / "two.raw", two_tone(), binary=binary)
    result = module("twotone", tmp_path / "two.raw", "--pin", PIN)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"iip3_dbm": [pytest.approx(expected_iip3(), abs=0.02)]}


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("cut", [1, 8, 5000])
def test_truncated_raw(tmp_path, binary, cut):
    write_raw(tmp_path / "two.raw", two_tone(), binary=binary)
    data = (tmp_path / "two.raw").read_bytes()
    (tmp_path / "two.raw").write_bytes(data[: len(data) - cut])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "two.raw")
    result = module("twotone", tmp_path / "two.raw", "--pin", PIN)
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout


@pytest.mark.parametrize("change", [
    lambda data: data.replace(b"No. Points", b"No. Pints"),
    lambda data: data.replace(b"Flags: real", b"Flags: odd"),
    lambda data: data.replace(b"\t1\tv(outp)", b"\t7\tv(outp)"),
    lambda data: data.replace(b"Binary:", b"Bin:"),
    lambda data: data[:40],
    lambda data: b"",
])
def test_garbled_raw(tmp_path, change):
    write_raw(tmp_path / "two.raw", two_tone())
    (tmp_path / "two.raw").write_bytes(change((tmp_path / "two.raw").read_bytes()))
    with pytest.raises(ValueError):
        read_raw(tmp_path / "two.raw")


def test_missing_raw(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "two.raw")


def test_window_must_hold_whole_samples():
    time, signal = output(two_tone())
    with pytest.raises(ValueError):
        iip3_dbm(time * 1.37, signal, PIN)


DECK = f"""two tones through an ideal cubic
v1 tone1 0 dc 0 sin(0 {2 * amplitude(PIN)} 2.432g)
v2 emf tone1 dc 0 sin(0 {2 * amplitude(PIN)} 2.448g)
rs emf x 50
rl x 0 50
* ngspice takes x ^ 3 of a negative x as abs(x) ^ 3, so the cube is a product
bp outp 0 v = 0.6 + 0.5 * ({A1} * v(x) + {A3} * v(x) * v(x) * v(x))
bn outn 0 v = 0.6 - 0.5 * ({A1} * v(x) + {A3} * v(x) * v(x) * v(x))
.control
set num_threads=1
tran 2.5p 125n 0 1p
linearize v(outp) v(outn)
write two.raw
set filetype=ascii
write two_ascii.raw
.endc
.end
"""


def test_ngspice_raw_files(tmp_path):
    (tmp_path / "two.cir").write_text(DECK)
    ngspice(tmp_path / "two.cir", tmp_path)
    binary, ascii = read_raw(tmp_path / "two.raw"), read_raw(tmp_path / "two_ascii.raw")
    assert sorted(binary) == ["time", "v(outn)", "v(outp)"]
    assert len(binary["time"]) == 50001
    for name in binary:
        assert binary[name] == pytest.approx(ascii[name], rel=1e-9, abs=1e-18)
    assert iip3_dbm(*output(binary), PIN) == pytest.approx(expected_iip3(), abs=0.02)
