import shutil

import numpy as np
import pytest

from bolsplit.dcop import check_devices, collector_base, collector_current, collector_currents, collector_emitter, group_current, same_net, transistors
from bolsplit.raw import read_raw
from helpers import ROOT, figures, module, ngspice, write_raw

CASES = ROOT / "tests" / "cases"
GROUPS = ["--group", "ic_q1_ma=xq1_", "--group", "ic_q3_ma=xq3_"]
FIRST, LAST = "q.xq1_01.qnpn13g2", "q.xq3_01.qnpn13g2"

# final node voltages of the listing in dcop_listing.txt, and collector currents
NODES = {"c1": 1.1, "e1": 0.1, "b1": 0.8, "c2": 1.1, "b2": 0.7, "c3": 1.6, "e3": 0.5, "b3": 1.2, "c4": 2.0, "b4": 0.7}
CURRENTS = {FIRST: 1e-3, "q.xq1_02.qnpn13g2": 2e-3, LAST: 0.5e-3, "qother": 0.5e-3}


# xq1_01 at 1 mA: 1.0 V on the collector, 0.1 V on the emitter and vt ln(ic/is) across the junction
VCB_Q1_01 = 1.0 - 0.1 - 0.025852 * np.log(1e-3 / 1e-16)


def vectors(nodes=NODES, currents=CURRENTS):
    # every vector starts at zero and ends at its value, so only the last point is right
    time = np.linspace(0, 2e-6, 5)
    found = {"time": time}
    found.update({f"v({node})": np.linspace(0, value, 5) for node, value in nodes.items()})
    found.update({f"i(@{name}[ic])": np.linspace(0, value, 5) for name, value in currents.items()})
    return found


def run_folder(tmp_path, nodes=NODES, currents=CURRENTS, listing=None, binary=True):
    shutil.copy(CASES / "dcop_listing.txt", tmp_path / "listing.txt")
    if listing:
        (tmp_path / "listing.txt").write_text(listing((tmp_path / "listing.txt").read_text()))
    write_raw(tmp_path / "dc.raw", vectors(nodes, currents), binary=binary)
    return tmp_path


def test_stand_in_devices_in_ngspice(tmp_path):
    ngspice(CASES / "dcop_stack.sp", tmp_path)
    result = module("dcop", tmp_path, *GROUPS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vce_max_v": [pytest.approx(1.3, abs=1e-6)],
                                      "vcb_min_v": [pytest.approx(VCB_Q1_01, abs=2e-3)],
                                      "ic_q1_ma": [pytest.approx(3.0, rel=1e-4)],
                                      "ic_q3_ma": [pytest.approx(0.5, rel=1e-4)]}
    assert "# highest vce in q.xq1_02.qnpn13g2 of 3 devices" in result.stdout


def test_vce_and_currents(tmp_path):
    plot = read_raw(run_folder(tmp_path) / "dc.raw")
    voltages = collector_emitter(transistors(tmp_path / "listing.txt"), plot)
    assert voltages == {FIRST: pytest.approx(1.0), "q.xq1_02.qnpn13g2": pytest.approx(1.1), LAST: pytest.approx(1.1)}
    currents = collector_currents(plot)
    assert group_current(currents, "xq1_") == pytest.approx(3e-3)
    assert group_current(currents, "xq3_") == pytest.approx(0.5e-3)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("worst, nodes", [
    (FIRST, {"c1": 1.3, "c3": 1.5}),
    (LAST, {"c1": 1.05, "c3": 1.7}),
])
def test_worst_first_or_last(tmp_path, worst, nodes, binary):
    run_folder(tmp_path, {**NODES, **nodes}, binary=binary)
    result = module("dcop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vce_max_v"] == [pytest.approx(1.2, abs=1e-9)]
    assert f"# highest vce in {worst} of 3 devices" in result.stdout


@pytest.mark.parametrize("lowest, nodes, vcb", [
    (FIRST, {"b1": 1.2, "b3": 1.5}, -0.1),
    (LAST, {"b1": 1.05, "b3": 1.65}, -0.05),
])
def test_lowest_vcb_first_or_last(tmp_path, lowest, nodes, vcb):
    run_folder(tmp_path, {**NODES, **nodes})
    result = module("dcop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vcb_min_v"] == [pytest.approx(vcb, abs=1e-9)]
    assert f"# lowest vcb in {lowest}" in result.stdout
    plot = read_raw(tmp_path / "dc.raw")
    assert collector_base(transistors(tmp_path / "listing.txt"), plot)[lowest] == pytest.approx(vcb)


def test_folder_from_environment(tmp_path):
    run_folder(tmp_path)
    result = module("dcop", *GROUPS, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"vce_max_v": [pytest.approx(1.1)], "vcb_min_v": [pytest.approx(0.3)], "ic_q1_ma": [pytest.approx(3.0)],
                                      "ic_q3_ma": [pytest.approx(0.5)]}


def failed(result):
    return result.returncode != 0 and "vce_max_v" not in result.stdout and "vcb_min_v" not in result.stdout


@pytest.mark.parametrize("name", ["listing.txt", "dc.raw"])
def test_missing_file(tmp_path, name):
    (run_folder(tmp_path) / name).unlink()
    assert failed(module("dcop", tmp_path, *GROUPS))


@pytest.mark.parametrize("listing", [
    lambda text: text.replace(":npn13g2_stand_in", ":stand_in"),
    lambda text: "".join(line for line in text.splitlines(keepends=True) if "xq3_01" not in line),
    lambda text: text[: text.index("q.xq1_02")],
    lambda text: "",
])
def test_garbled_listing(tmp_path, listing):
    run_folder(tmp_path, listing=listing)
    assert failed(module("dcop", tmp_path))
    with pytest.raises(ValueError):
        plot = read_raw(tmp_path / "dc.raw")
        check_devices(tmp_path / "listing.txt", collector_currents(plot))
        transistors(tmp_path / "listing.txt")


@pytest.mark.parametrize("nodes, currents", [
    ({key: value for key, value in NODES.items() if key != "e3"}, CURRENTS),
    (NODES, {}),
    (NODES, {key: value for key, value in CURRENTS.items() if key != LAST}),
])
def test_raw_file_short_of_vectors(tmp_path, nodes, currents):
    run_folder(tmp_path, nodes, currents)
    assert failed(module("dcop", tmp_path))


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("cut", [1, 9, 200])
def test_truncated_raw(tmp_path, binary, cut):
    data = (run_folder(tmp_path, binary=binary) / "dc.raw").read_bytes()
    (tmp_path / "dc.raw").write_bytes(data[:-cut])
    assert failed(module("dcop", tmp_path))


@pytest.mark.parametrize("group", ["ic_q1_ma=xq9_", "ic_q1_ma", "=xq1_", "ic_q1_ma="])
def test_bad_group(tmp_path, group):
    assert failed(module("dcop", run_folder(tmp_path), "--group", group))


def test_collector_groups(tmp_path):
    plot = read_raw(run_folder(tmp_path) / "dc.raw")
    currents = collector_currents(plot)
    listing = tmp_path / "listing.txt"
    assert collector_current(listing, currents, "c1") == pytest.approx(1e-3)
    assert collector_current(listing, currents, "c2") == pytest.approx(2e-3)
    assert collector_current(listing, currents, "c3") == pytest.approx(0.5e-3)
    with pytest.raises(ValueError):
        collector_current(listing, currents, "c4")


@pytest.mark.parametrize("node, net, same", [
    ("xdut.xcore.xcore.c1", "xcore.c1", True),
    ("xdut.xcore.xcore_c1", "xcore.c1", True),
    ("xdut.xcore.xcore_c1", "xcore_c1", True),
    ("xdut.xcore.xmirror_c1r", "xcore.c1", False),
    ("xdut.xcore.xcore.c10", "xcore.c1", False),
    ("xdut.xcore.axcore_c1", "xcore.c1", False),
])
def test_same_net(node, net, same):
    assert same_net(node, net) is same


def test_collector_option(tmp_path):
    result = module("dcop", run_folder(tmp_path), "--collector", "ic_c2_ma=c2", "--collector", "ic_c3_ma=c3")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ic_c2_ma"] == [pytest.approx(2.0)]
    assert found["ic_c3_ma"] == [pytest.approx(0.5)]


@pytest.mark.parametrize("collector", ["ic_q1_ma=c9", "ic_q1_ma", "=c1", "ic_q1_ma="])
def test_bad_collector(tmp_path, collector):
    assert failed(module("dcop", run_folder(tmp_path), "--collector", collector))
