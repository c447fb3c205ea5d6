import math

import pytest

from helpers import ROOT, figures, ngspice

CASES = ROOT / "tests" / "cases"
PAIR_GAIN = 20 * math.log10(2 / 0.5)
S11 = 20 * math.log10(1 / 3)


def measure(tmp_path, deck):
    found = figures(ngspice(CASES / deck, tmp_path))
    assert all(len(values) == 3 for values in found.values()), found
    return found


def test_balanced_pair(tmp_path):
    found = measure(tmp_path, "ac_balanced.sp")
    assert found["gain_db"] == pytest.approx([PAIR_GAIN] * 3, abs=1e-4)
    assert found["s11_db"] == pytest.approx([S11] * 3, abs=1e-4)
    assert found["imbalance_db"] == pytest.approx([0] * 3, abs=1e-6)
    assert found["phase_deg"] == pytest.approx([180] * 3, abs=1e-4)


@pytest.mark.parametrize("deck", ["ac_imbalance_outp.sp", "ac_imbalance_outn.sp"])
def test_imbalance_either_way(tmp_path, deck):
    found = measure(tmp_path, deck)
    assert found["imbalance_db"] == pytest.approx([1.5] * 3, abs=1e-3)
    assert found["gain_db"] == pytest.approx([20 * math.log10((1 + 10 ** (-1.5 / 20)) / 0.5)] * 3, abs=1e-3)
    assert found["phase_deg"] == pytest.approx([180] * 3, abs=1e-4)


@pytest.mark.parametrize("degrees", [175, 185])
def test_phase(tmp_path, degrees):
    found = measure(tmp_path, f"ac_phase_{degrees}.sp")
    assert found["phase_deg"] == pytest.approx([degrees] * 3, abs=1e-3)
    assert found["gain_db"] == pytest.approx([20 * math.log10(2 * math.sin(math.radians(degrees / 2)) / 0.5)] * 3, abs=1e-4)
    assert found["imbalance_db"] == pytest.approx([0] * 3, abs=1e-6)


def test_phase_per_frequency(tmp_path):
    # a line one period long at 2.44 GHz turns outp by 360 f / 2.44 GHz
    found = measure(tmp_path, "ac_phase_slope.sp")
    assert found["phase_deg"] == pytest.approx([180 + 360 * (1 - f / 2.44) for f in (2.40, 2.44, 2.48)], abs=1e-3)


@pytest.mark.parametrize("temperature", [27, 85])
def test_noise_figure_of_a_6_db_pad(tmp_path, temperature):
    found = measure(tmp_path, f"noise_pad_{temperature}.sp")
    assert found["nf_db"] == pytest.approx([6.0] * 3, abs=0.05)
