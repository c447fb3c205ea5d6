import shutil

import numpy as np
import pytest

from bolsplit.dcop import transistors
from bolsplit.ramp import peak_collector_emitter
from helpers import ROOT, figures, module, ngspice, write_raw

CASES = ROOT / "tests" / "cases"
FIRST, LAST = "q.xq1_01.qnpn13g2", "q.xq3_01.qnpn13g2"
TRAMP = 10e-6


def test_stand_in_devices_in_ngspice(tmp_path):
    # xq1 peaks at 1.8 V mid-run, xq2 ends highest and passes 2.5 V only after the window
    ngspice(CASES / "ramp_stack.sp", tmp_path)
    result = module("ramp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vce_max_v": [pytest.approx(1.8, abs=1e-6)]}
    assert "# highest vce in q.xq1.qnpn13g2 of 2 devices" in result.stdout


def vectors(peaks, stop=TRAMP + 55e-6, step=25e-9):
    # the listing of dcop_listing.txt, every node at 0.5 V but the collectors, which carry a triangle
    # of the given height in volts centred at the given time, on the time grid
    time = np.arange(round(stop / step) + 1) * step
    nodes = {node: np.full_like(time, 0.5) for node in ["e1", "b1", "b2", "b3", "e3"]}
    for collector, (height, centre) in peaks.items():
        nodes[collector] = 0.5 + height * np.clip(1 - np.abs(time - centre) / 1e-6, 0, None)
    return {"time": time, **{f"v({node})": values for node, values in nodes.items()}}


def run_folder(tmp_path, peaks, binary=True, ramp="1e-05", **extent):
    shutil.copy(CASES / "dcop_listing.txt", tmp_path / "listing.txt")
    write_raw(tmp_path / "ramp.raw", vectors(peaks, **extent), binary=binary)
    (tmp_path / "ramp.txt").write_text(f"ramp_end = {ramp}\n")
    return tmp_path


# c1 carries xq1_01 (emitter e1 at 0.5 V) and c2 xq1_02 (emitter at ground)
QUIET = {"c1": (0.0, 0.0), "c2": (0.0, 0.0), "c3": (0.0, 0.0)}


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("worst, peaks", [
    (FIRST, {"c1": (1.2, 3e-6), "c3": (0.9, 40e-6)}),
    (LAST, {"c1": (0.9, 3e-6), "c3": (1.2, 40e-6)}),
])
def test_worst_first_or_last(tmp_path, worst, peaks, binary):
    result = module("ramp", run_folder(tmp_path, {**QUIET, **peaks}, binary=binary))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vce_max_v": [pytest.approx(1.2, abs=1e-9)]}
    assert f"# highest vce in {worst} of 3 devices" in result.stdout


def test_emitter_counts(tmp_path):
    # c2 at 1.0 V over a grounded emitter beats c1 at 1.4 V over an emitter at 0.5 V
    result = module("ramp", run_folder(tmp_path, {**QUIET, "c1": (0.9, 20e-6), "c2": (0.5, 20e-6)}))
    assert figures(result.stdout)["vce_max_v"] == [pytest.approx(1.0, abs=1e-9)]
    assert "# highest vce in q.xq1_02.qnpn13g2" in result.stdout


def test_peak_during_the_ramp(tmp_path):
    plot = vectors({**QUIET, "c1": (1.5, 4e-6)})
    peaks = peak_collector_emitter(transistors(run_folder(tmp_path, QUIET) / "listing.txt"), plot, TRAMP)
    assert peaks[FIRST] == (pytest.approx(1.5), pytest.approx(4e-6))


def test_peak_after_the_window(tmp_path):
    # 2 V at 62 us is past the end of the ramp and its 50 us
    result = module("ramp", run_folder(tmp_path, {**QUIET, "c1": (2.0, 62e-6), "c3": (0.7, 30e-6)}, stop=TRAMP + 60e-6))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vce_max_v"] == [pytest.approx(0.7, abs=1e-9)]


@pytest.mark.parametrize("tramp, text", [(100e-9, "1e-07"), (1e-3, "0.001")])
def test_ramp_times(tmp_path, tramp, text):
    # the same peak 3 us after each ramp's end
    result = module("ramp", run_folder(tmp_path, {**QUIET, "c3": (1.1, tramp + 3e-6)}, ramp=text, stop=tramp + 51e-6))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vce_max_v"] == [pytest.approx(1.1, abs=1e-9)]


def failed(result):
    return result.returncode != 0 and "vce_max_v" not in result.stdout


@pytest.mark.parametrize("name", ["listing.txt", "ramp.raw", "ramp.txt"])
def test_missing_file(tmp_path, name):
    (run_folder(tmp_path, QUIET) / name).unlink()
    assert failed(module("ramp", tmp_path))


def test_run_short_of_the_window(tmp_path):
    assert failed(module("ramp", run_folder(tmp_path, QUIET, stop=TRAMP + 45e-6)))


def test_ramp_disagrees_with_the_deck(tmp_path):
    assert failed(module("ramp", run_folder(tmp_path, QUIET), "--tramp", "100n"))


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("cut", [1, 9, 200])
def test_truncated_raw(tmp_path, binary, cut):
    data = (run_folder(tmp_path, QUIET, binary=binary) / "ramp.raw").read_bytes()
    (tmp_path / "ramp.raw").write_bytes(data[:-cut])
    assert failed(module("ramp", tmp_path))


def test_node_missing_from_the_raw_file(tmp_path):
    plot = vectors(QUIET)
    del plot["v(e3)"]
    run_folder(tmp_path, QUIET)
    write_raw(tmp_path / "ramp.raw", plot)
    assert failed(module("ramp", tmp_path))


@pytest.mark.parametrize("listing", [lambda text: text.replace(":npn13g2_stand_in", ":stand_in"), lambda text: ""])
def test_listing_without_devices(tmp_path, listing):
    run_folder(tmp_path, QUIET)
    (tmp_path / "listing.txt").write_text(listing((tmp_path / "listing.txt").read_text()))
    assert failed(module("ramp", tmp_path))
