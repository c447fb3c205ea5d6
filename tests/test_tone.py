import math

import numpy as np
import pytest

from bolsplit.raw import read_raw
from bolsplit.tone import TONE_DBM, emf_amplitude, gain_db, quiet_swings
from helpers import figures, module, ngspice, write_raw

STEP = 5e-12
QUIET = ("50n", "150n")


def plot(gain=15.0, polarity=1, ripple=None, tone_dbm=TONE_DBM):
    time = np.arange(60001) * STEP
    phase = 2 * math.pi * 2.44e9 * time
    emf = emf_amplitude(tone_dbm) * np.cos(phase) * (time >= 160e-9)
    output = polarity * 10 ** (gain / 20) * emf_amplitude(tone_dbm) / 2 * np.cos(phase + 0.7) * (time >= 160e-9)
    # ground bounce at the tone frequency, common to every pin
    ground = 0.05 + 2e-3 * np.sin(phase)
    vectors = {"time": time, "v(outp)": ground + 1.2 + output / 2, "v(outn)": ground + 1.2 - output / 2,
               "v(gnd)": ground, "v(vcc)": ground + 2.5, "v(emf)": emf}
    for pin in ripple or []:
        vectors[pin] = vectors[pin] + 1.5e-3 * np.sin(2 * math.pi * 6e9 * time)
    return vectors


def test_emf_of_minus_40_dbm():
    assert emf_amplitude(-40) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-7))


@pytest.mark.parametrize("polarity", [1, -1])
def test_known_gain(polarity):
    assert gain_db(plot(gain=15.0, polarity=polarity)) == pytest.approx(15.0, abs=1e-3)


def test_ripple_rejected_by_the_tone_bin():
    assert gain_db(plot(ripple=["v(outp)", "v(outn)"])) == pytest.approx(15.0, abs=1e-3)


def test_wrong_source_level():
    with pytest.raises(ValueError):
        gain_db(plot(tone_dbm=TONE_DBM + 6))


def test_quiet_swings():
    swings = quiet_swings(plot(ripple=["v(vcc)"]), 50e-9, 150e-9)
    assert swings["v(vcc)"] == pytest.approx(3e-3, rel=0.01)
    assert swings["v(outp)"] == pytest.approx(0, abs=1e-12)


def run(tmp_path, vectors, *quiet):
    write_raw(tmp_path / "tran.raw", vectors)
    return module("tone", tmp_path, "--quiet", *(quiet or QUIET))


def test_command_line(tmp_path):
    result = run(tmp_path, plot(gain=15.0, polarity=-1))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"quiet_pp_mv": [pytest.approx(0, abs=1e-6)], "gain_db": [pytest.approx(15.0, abs=1e-3)]}


def test_small_ripple_is_printed(tmp_path):
    vectors = plot()
    vectors["v(outn)"] = vectors["v(outn)"] + 0.2e-3 * np.sin(2 * math.pi * 6e9 * vectors["time"])
    result = run(tmp_path, vectors)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["quiet_pp_mv"] == [pytest.approx(0.4, abs=0.01)]


@pytest.mark.parametrize("ripple", [["v(outp)", "v(outn)"], ["v(outp)"], ["v(outn)"], ["v(vcc)"]])
def test_oscillation_in_the_quiet_interval(tmp_path, ripple):
    result = run(tmp_path, plot(ripple=ripple))
    assert result.returncode != 0
    assert "gain_db" not in result.stdout
    assert "mV peak to peak" in result.stderr


def test_quiet_interval_outside_the_run(tmp_path):
    result = run(tmp_path, plot(), "50n", "400n")
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_quiet_interval_is_required(tmp_path):
    write_raw(tmp_path / "tran.raw", plot())
    result = module("tone", tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_truncated_file(tmp_path):
    write_raw(tmp_path / "tran.raw", plot())
    data = (tmp_path / "tran.raw").read_bytes()
    (tmp_path / "tran.raw").write_bytes(data[: len(data) - 800])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "tran.raw")
    result = module("tone", tmp_path, "--quiet", *QUIET)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_missing_file(tmp_path):
    result = module("tone", tmp_path, "--quiet", *QUIET)
    assert result.returncode != 0
    assert "FileNotFoundError" in result.stderr


DECK = f"""ideal amplifier of gain 5 after a quiet interval
vcc vcc gnd dc 2.5
rgnd gnd 0 0.1
vemf emf 0 dc 0 sin(0 {emf_amplitude(TONE_DBM)} 2.44g 70n)
rs emf x 50
rl x 0 50
ep outp gnd x 0 2.5
en outn gnd x 0 -2.5
.control
set num_threads=1
tran 5p 170n 0 5p
linearize v(outp) v(outn) v(gnd) v(vcc) v(emf)
write tran.raw
.endc
.end
"""


def test_ngspice_tran_file(tmp_path):
    (tmp_path / "tran.cir").write_text(DECK)
    ngspice(tmp_path / "tran.cir", tmp_path)
    result = module("tone", tmp_path, "--quiet", "20n", "60n")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_db"] == [pytest.approx(20 * math.log10(5), abs=0.01)]
    assert found["quiet_pp_mv"] == [pytest.approx(0, abs=0.01)]
