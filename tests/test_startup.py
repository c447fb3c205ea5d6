import numpy as np
import pytest

from bolsplit.spice import parse_number
from bolsplit.startup import overshoot, read_ramp, read_startup, settle
from helpers import figures, module, write_wrdata

TRAMP = 10e-6


def waveform(current, tramp=TRAMP, stop=60e-6, step=10e-9):
    time = np.arange(0, tramp + stop, step)
    return time, current(time - tramp)


@pytest.mark.parametrize("text, value", [("100n", 1e-7), ("10u", 1e-5), ("1m", 1e-3), ("1meg", 1e6), ("2.5", 2.5), ("1e-3", 1e-3), ("5U", 5e-6)])
def test_spice_numbers(text, value):
    assert parse_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "10x", "1 m", "ten"])
def test_garbled_numbers(text):
    with pytest.raises(ValueError):
        parse_number(text)


def test_settled_during_the_ramp():
    delay, icc = settle(*waveform(lambda t: 10e-3 * np.clip(1 + t / 5e-6, 0, 1)), TRAMP)
    assert delay == 0
    assert icc == pytest.approx(10e-3)


def test_starts_25_us_late():
    delay, icc = settle(*waveform(lambda t: 0.3e-3 + 9.7e-3 * np.clip((t - 25e-6) / 50e-9, 0, 1)), TRAMP)
    assert delay * 1e6 == pytest.approx(25, abs=0.5)
    assert icc == pytest.approx(10e-3, rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_and_undershoot(sign):
    # leaves the band when 0.5 exp(-t / 2 us) falls to 0.02, at 2 us ln 25
    delay, icc = settle(*waveform(lambda t: 10e-3 * (1 + sign * 0.5 * np.exp(-np.maximum(t, 0) / 2e-6))), TRAMP)
    assert delay == pytest.approx(2e-6 * np.log(25), rel=0.01)
    assert icc == pytest.approx(10e-3 * (1 + sign * 0.02), rel=0.002)


def test_stuck_in_its_zero_state():
    delay, icc = settle(*waveform(lambda t: np.full_like(t, 0.4e-3)), TRAMP)
    assert delay == 0
    assert icc * 1e3 < 2


def test_still_outside_at_the_end():
    # a current that drifts away after the reference never settles, so the whole run counts
    delay, _ = settle(*waveform(lambda t: 10e-3 * (1 + np.maximum(t - 50e-6, 0) / 1e-6)), TRAMP)
    assert delay * 1e6 == pytest.approx(60, abs=0.02)


@pytest.mark.parametrize("tramp", [100e-9, 10e-6, 1e-3])
def test_ramp_times(tramp):
    delay, _ = settle(*waveform(lambda t: 10e-3 * (t > 5e-6), tramp=tramp), tramp)
    assert delay * 1e6 == pytest.approx(5, abs=0.05)


def test_truncated_run():
    with pytest.raises(ValueError):
        settle(*waveform(lambda t: np.full_like(t, 10e-3), stop=45e-6), TRAMP)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "startup.txt", waveform(lambda t: 0.3e-3 + 9.7e-3 * (t > 25e-6)))
    result = module("startup", tmp_path, environment={"SIGNOFF_TRAMP": "10u"})
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"][0] == pytest.approx(25, abs=0.5)
    assert found["icc_ma"][0] == pytest.approx(10, rel=0.03)
    assert found["overshoot"][0] == pytest.approx(1.0)
    result = module("startup", tmp_path, "--tramp", "100n")
    assert figures(result.stdout)["settle_us"][0] == pytest.approx(34.9, abs=0.5)


def test_missing_tramp(tmp_path):
    write_wrdata(tmp_path / "startup.txt", waveform(lambda t: np.full_like(t, 10e-3)))
    result = module("startup", tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_startup(tmp_path / "startup.txt")
    result = module("startup", tmp_path, environment={"SIGNOFF_TRAMP": "10u"})
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


@pytest.mark.parametrize("change", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace(" \n", " 1.0 \n", 1),
    lambda text: text.replace("e-02", "e-0-", 1),
])
def test_garbled_file(tmp_path, change):
    write_wrdata(tmp_path / "startup.txt", waveform(lambda t: np.full_like(t, 10e-3)))
    (tmp_path / "startup.txt").write_text(change((tmp_path / "startup.txt").read_text()))
    with pytest.raises(ValueError):
        read_startup(tmp_path / "startup.txt")


def bump(height, centre, width=1e-6):
    # a triangle of the given relative height on 10 mA, centred at centre after the end of the ramp
    return lambda t: 10e-3 * (1 + height * np.clip(1 - np.abs(t - centre) / width, 0, None))


@pytest.mark.parametrize("height, centre", [(0.5, 5e-6), (0.3, -3e-6), (0.25, 0.2e-6)])
def test_overshoot_known_peak(height, centre):
    # after the end of the ramp, before it, and astride it
    assert overshoot(*waveform(bump(height, centre)), TRAMP) == pytest.approx(1 + height, rel=1e-3)


def test_overshoot_both_orders():
    # the higher of two peaks counts, whichever comes first
    first = waveform(lambda t: bump(0.4, -2e-6)(t) + bump(0.1, 8e-6)(t) - 10e-3)
    second = waveform(lambda t: bump(0.1, -2e-6)(t) + bump(0.4, 8e-6)(t) - 10e-3)
    assert overshoot(*first, TRAMP) == pytest.approx(1.4, rel=1e-3)
    assert overshoot(*second, TRAMP) == pytest.approx(1.4, rel=1e-3)


def test_overshoot_of_a_monotonic_start():
    assert overshoot(*waveform(lambda t: 10e-3 * np.clip(1 + t / 5e-6, 0, 1)), TRAMP) == pytest.approx(1.0)


def test_overshoot_of_an_undershoot():
    assert overshoot(*waveform(bump(-0.5, 5e-6)), TRAMP) == pytest.approx(1.0)


def test_overshoot_after_the_final_instant():
    # a peak later than the final value's instant is not part of the start-up
    assert overshoot(*waveform(bump(0.5, 55e-6)), TRAMP) == pytest.approx(1.0)


def test_overshoot_ramp_times():
    for tramp in (100e-9, 10e-6, 1e-3):
        assert overshoot(*waveform(bump(0.2, 2e-6), tramp=tramp), tramp) == pytest.approx(1.2, rel=1e-3)


def test_overshoot_truncated_run():
    with pytest.raises(ValueError):
        overshoot(*waveform(bump(0.5, 5e-6), stop=45e-6), TRAMP)


@pytest.mark.parametrize("level", [0.0, -1e-3])
def test_overshoot_without_a_final_current(level):
    with pytest.raises(ValueError):
        overshoot(*waveform(lambda t: np.full_like(t, level)), TRAMP)


def test_ramp_from_the_deck(tmp_path):
    write_wrdata(tmp_path / "startup.txt", waveform(bump(0.5, 5e-6)))
    (tmp_path / "ramp.txt").write_text("ramp_end = 1.0000000000e-05\n")
    assert read_ramp(tmp_path / "ramp.txt") == pytest.approx(10e-6)
    result = module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["overshoot"][0] == pytest.approx(1.5, rel=1e-3)
    assert found["settle_us"][0] == pytest.approx(6, abs=0.05)


def test_ramp_disagrees_with_the_deck(tmp_path):
    write_wrdata(tmp_path / "startup.txt", waveform(bump(0.5, 5e-6)))
    (tmp_path / "ramp.txt").write_text("ramp_end = 1.0000000000e-05\n")
    result = module("startup", tmp_path, "--tramp", "100n")
    assert result.returncode != 0
    assert "overshoot" not in result.stdout


@pytest.mark.parametrize("text", ["", "ramp_end = \n", "ramp_end = ten\n", "ramp_end = 1e-5\nramp_end = 1e-5\n"])
def test_garbled_ramp(tmp_path, text):
    (tmp_path / "ramp.txt").write_text(text)
    with pytest.raises(ValueError):
        read_ramp(tmp_path / "ramp.txt")
    write_wrdata(tmp_path / "startup.txt", waveform(bump(0.5, 5e-6)))
    result = module("startup", tmp_path)
    assert result.returncode != 0
    assert "overshoot" not in result.stdout
