import math

import numpy as np
import pytest

from bolsplit.tian import (crossings, find_break, measure, paths, phase_margin, probe_runs, read_probe, return_ratio,
                           split_netlist, subcircuits)
from helpers import ROOT, figures, module, ngspice, write_wrdata

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(1, 10, 361)

# two real poles, unity gain at 1 MHz with 60 degrees of margin
P1 = 10e3
CROSS = 1e6
P2 = CROSS / math.tan(math.radians(120) - math.atan(CROSS / P1))
T0 = abs((1 + 1j * CROSS / P1) * (1 + 1j * CROSS / P2))


def two_pole(frequency, t0=T0):
    s = 1j * frequency
    return t0 / ((1 + s / P1) * (1 + s / P2))


def probe_runs_of(gain, frequency=FREQUENCY):
    # driving side with 10 kohm to ground, receiving side 5 kohm and 2 pF, so both injections differ from the loop gain
    y_out = 1e-4 + 0 * frequency
    y_in = 2e-4 + 2j * math.pi * frequency * 2e-12
    gm = -gain * (y_out + y_in)
    receiving = y_out / (y_out + y_in - gm)
    voltage_run = (frequency, receiving - 1, receiving, -y_in * receiving)
    node = 1 / (y_out + y_in - gm)
    current_run = (frequency, node, node, -y_in * node)
    return voltage_run, current_run


def margin_of(gain, frequency=FREQUENCY):
    return phase_margin(*return_ratio(*probe_runs_of(gain, frequency)))


def test_two_pole_loop():
    margin, cross = margin_of(two_pole(FREQUENCY))
    assert margin == pytest.approx(60, abs=0.05)
    assert cross == pytest.approx(CROSS, rel=0.005)


def test_twice_the_gain():
    # unity gain where (1 + x²/p1²)(1 + x²/p2²) = (2 t0)²
    a, b, c = 1 / (P1 * P2) ** 2, 1 / P1**2 + 1 / P2**2, 1 - (2 * T0) ** 2
    cross = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin, where = margin_of(two_pole(FREQUENCY, 2 * T0))
    assert where == pytest.approx(cross, rel=0.005)
    assert margin == pytest.approx(180 - math.degrees(math.atan(cross / P1) + math.atan(cross / P2)), abs=0.05)
    assert margin < 50


def test_both_injections_count():
    # at the crossover neither injection alone is near unity, so only their combination reads 60 degrees
    voltage_run, current_run = probe_runs_of(two_pole(FREQUENCY))
    _, driving, receiving, _ = voltage_run
    _, _, _, current = current_run
    k = np.argmin(abs(FREQUENCY - CROSS))
    assert abs(-driving[k] / receiving[k]) > 2
    assert abs((1 + current[k]) / -current[k]) > 1.3


def test_phase_past_180_gives_a_negative_margin():
    # a third pole at the crossover turns the phase past -180 there
    gain = two_pole(FREQUENCY) / (1 + 1j * FREQUENCY / 0.2e6) ** 2
    margin, _ = margin_of(gain)
    assert margin < 0
    assert margin == pytest.approx(crossings(FREQUENCY, gain)[0][1] + 180, abs=1e-9)


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not a negative feedback"):
        margin_of(-two_pole(FREQUENCY))


def test_gain_below_one_fails():
    with pytest.raises(ValueError, match="not a negative feedback"):
        margin_of(two_pole(FREQUENCY, 0.5))


def test_sweep_that_stops_above_one_fails():
    frequency = np.logspace(1, 5, 161)
    with pytest.raises(ValueError, match="still"):
        margin_of(two_pole(frequency), frequency)


def shaped(margins, frequency=FREQUENCY):
    # 40 dB falling through unity at 1 kHz, back up through it at 100 kHz, down again at 10 MHz,
    # with the phase held flat around each crossing
    level = np.interp(np.log10(frequency), [1, 3, 4, 5, 6, 7, 10], [40, 0, -10, 0, 10, 0, -60])
    phase = np.interp(np.log10(frequency), [1, 2.5, 3.5, 4.2, 4.5, 5.5, 6, 6.5, 7.5, 10],
                      [0, margins[0] - 180, margins[0] - 180, -100, -100, -100, -90, margins[1] - 180, margins[1] - 180, -150])
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, cross", [((50, 70), 1e3), ((70, 50), 1e7)])
def test_worst_of_three_crossings(margins, cross):
    assert len(crossings(FREQUENCY, shaped(margins))) == 3
    margin, where = margin_of(shaped(margins))
    assert margin == pytest.approx(50, abs=0.01)
    assert where == pytest.approx(cross, rel=1e-6)


def write_probe(path, run):
    frequency, *vectors = run
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    write_wrdata(path, columns)


def test_files_and_command_line(tmp_path):
    voltage_run, current_run = probe_runs_of(two_pole(FREQUENCY))
    write_probe(tmp_path / "loop_voltage.txt", voltage_run)
    write_probe(tmp_path / "loop_current.txt", current_run)
    assert measure(tmp_path, "loop")[0] == pytest.approx(60, abs=0.05)
    result = module("tian", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"pm_deg": [pytest.approx(60, abs=0.01)]}


def test_swapped_runs_fail(tmp_path):
    voltage_run, current_run = probe_runs_of(two_pole(FREQUENCY))
    write_probe(tmp_path / "loop_voltage.txt", current_run)
    write_probe(tmp_path / "loop_current.txt", voltage_run)
    with pytest.raises(ValueError):
        measure(tmp_path, "loop")


def test_runs_at_different_frequencies(tmp_path):
    voltage_run, _ = probe_runs_of(two_pole(FREQUENCY))
    _, current_run = probe_runs_of(two_pole(FREQUENCY * 1.01), FREQUENCY * 1.01)
    with pytest.raises(ValueError, match="different frequencies"):
        return_ratio(voltage_run, current_run)


@pytest.mark.parametrize("change", [
    lambda text: text[: len(text) // 2],
    lambda text: text[: text.rindex("\n", 0, len(text) - 1) + 1],
    lambda text: text.replace(" 1.00000000e+01 ", " 1.00000000e+02 ", 2),
    lambda text: text.replace("e+01", "e+0l", 1),
    lambda text: text.replace(" \n", " nan \n", 1),
    lambda text: "",
])
def test_garbled_file(tmp_path, change):
    voltage_run, current_run = probe_runs_of(two_pole(FREQUENCY))
    write_probe(tmp_path / "loop_voltage.txt", voltage_run)
    write_probe(tmp_path / "loop_current.txt", current_run)
    (tmp_path / "loop_current.txt").write_text(change((tmp_path / "loop_current.txt").read_text()))
    with pytest.raises(ValueError):
        measure(tmp_path, "loop")


def test_missing_file(tmp_path):
    write_probe(tmp_path / "loop_voltage.txt", probe_runs_of(two_pole(FREQUENCY))[0])
    with pytest.raises(FileNotFoundError):
        read_probe(tmp_path / "loop_current.txt")
    result = module("tian", tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def two_pole_deck(tmp_path, sign, flat=False):
    # the loop alone, or flattened into a top as an extractor writes it, probed as the loop bench probes it
    text = (CASES / "tian_two_pole.spice").read_text()
    schematic, top, stand_in = subcircuits(text), "two_pole", []
    if flat:
        schematic.update(subcircuits((CASES / "tian_two_pole_top.spice").read_text()))
        text = (CASES / "tian_two_pole_top_flat.spice").read_text()
        top, stand_in = "loop_top", [".subckt npn13G2 c b e s", *schematic["npn13g2"][1], ".ends npn13G2"]
    cells = subcircuits(text)
    owner, net, device = find_break(cells, schematic, "two_pole", "fb", "gnd")
    found = paths({**schematic, **cells}, top, owner)
    assert len(found) == 1
    (tmp_path / "cell.spice").write_text(split_netlist(text, owner, net, device))
    (tmp_path / "loop.sp").write_text("\n".join([
        "two-pole loop, tian probe at fb",
        f".param gsign={sign}",
        *stand_in,
        ".include cell.spice",
        f"x1 0 {top}",
        ".control",
        "set num_threads=1",
        *probe_runs(".".join(["x1"] + found[0]), net, "loop"),
        ".endc",
        ".end",
        ""]))
    ngspice(tmp_path / "loop.sp", tmp_path)
    return owner, net


@pytest.mark.parametrize("flat", [False, True])
def test_probe_in_ngspice(tmp_path, flat):
    owner, net = two_pole_deck(tmp_path, 1, flat)
    assert (owner, net) == (("loop_top", "x1_fb") if flat else ("two_pole", "fb"))
    margin, cross = measure(tmp_path, "loop")
    assert margin == pytest.approx(57.37, abs=0.05)
    assert cross == pytest.approx(1.041e6, rel=0.005)


@pytest.mark.parametrize("flat", [False, True])
def test_positive_feedback_in_ngspice(tmp_path, flat):
    two_pole_deck(tmp_path, -1, flat)
    with pytest.raises(ValueError, match="not a negative feedback"):
        measure(tmp_path, "loop")


def mirror_cells():
    return subcircuits((CASES / "tian_mirror.spice").read_text())


def test_break_in_the_cell():
    cells = mirror_cells()
    owner, net, device = find_break(cells, {}, "mirror", "c1r")
    assert (owner, net) == ("mirror", "c1r")
    assert cells["mirror"][1][device].split()[0] == "xqs"


def test_split_moves_only_that_base():
    text = (CASES / "tian_mirror.spice").read_text()
    split = subcircuits(split_netlist(text, *find_break(mirror_cells(), {}, "mirror", "c1r")))
    body = [line.lower() for line in split["mirror"][1]]
    assert "xqs sd c1r_tian vss vss npn13g2 nx=1" in body
    assert body[-2:] == ["vtian c1r_tian c1r dc 0 ac 1", "itian 0 c1r dc 0 ac 0"]
    assert sum("c1r_tian" in line for line in body) == 2
    assert split["core"] == mirror_cells()["core"]


def test_break_in_a_flat_parent():
    flat = subcircuits((CASES / "tian_mirror_flat.spice").read_text())
    owner, net, device = find_break(flat, mirror_cells(), "mirror", "c1r", "vss")
    assert (owner, net) == ("core", "xm_c1r")
    assert flat["core"][1][device].split()[0] == "X7"


@pytest.mark.parametrize("base, emitter", [("b1r", "vss"), ("c1r", "vcc"), ("nothing", None)])
def test_no_such_device(base, emitter):
    with pytest.raises(ValueError, match="expected one npn13G2"):
        find_break(mirror_cells(), {}, "mirror", base, emitter)
    flat = subcircuits((CASES / "tian_mirror_flat.spice").read_text())
    with pytest.raises(ValueError, match="expected one npn13G2"):
        find_break(flat, mirror_cells(), "mirror", base, emitter)


def test_two_devices_on_the_base():
    cells = mirror_cells()
    with pytest.raises(ValueError, match="found 2"):
        find_break(cells, {}, "followers", "fb")
    for emitter, device in (("vbias", "xqf"), ("vtail", "xqt")):
        owner, net, index = find_break(cells, {}, "followers", "fb", emitter)
        assert cells[owner][1][index].split()[0] == device


def test_break_net_on_a_port():
    with pytest.raises(ValueError, match="port"):
        find_break(mirror_cells(), {}, "mirror", "vbias")


def test_cell_neither_there_nor_flattened():
    flat = subcircuits((CASES / "tian_mirror_flat.spice").read_text())
    with pytest.raises(ValueError, match="no subcircuit mirror"):
        find_break(flat, {}, "mirror", "c1r")
    with pytest.raises(ValueError, match="no subcircuit ptat"):
        find_break(flat, mirror_cells(), "ptat", "fb")


def test_fan_out_of_a_node():
    cells = mirror_cells()
    owner, net, terminals = find_break(cells, {}, "followers", "fb", towards=("vk",))
    body = cells[owner][1]
    assert (owner, net) == ("followers", "fb")
    assert sorted((body[row].split()[0], place) for row, place in terminals) == [("xqf", 2), ("xqt", 2), ("xrk", 1)]


def test_split_moves_the_whole_fan_out():
    text = (CASES / "tian_mirror.spice").read_text()
    split = subcircuits(split_netlist(text, *find_break(mirror_cells(), {}, "followers", "fb", towards=("vk",))))
    body = [line.lower() for line in split["followers"][1]]
    assert "xrp vcc fb gnd rppd w=0.5u l=186.8u" in body
    assert "xqf vcc fb_tian vbias gnd npn13g2 nx=1" in body
    assert "xqt vcc fb_tian vtail gnd npn13g2 nx=1" in body
    assert "xrk fb_tian vk gnd rppd w=0.5u l=295.11u" in body
    assert body[-2:] == ["vtian fb_tian fb dc 0 ac 1", "itian 0 fb dc 0 ac 0"]


@pytest.mark.parametrize("towards", [("vbias",), ("vk", "vtail")])
def test_fan_out_without_its_resistor(towards):
    with pytest.raises(ValueError, match="expected npn13G2 bases"):
        find_break(mirror_cells(), {}, "followers", "fb", towards=towards)


def top_schematic():
    return subcircuits((CASES / "tian_mirror.spice").read_text() + (CASES / "tian_top.spice").read_text())


def flat_top():
    return subcircuits((CASES / "tian_top_flat.spice").read_text())


def test_top_is_its_own_path():
    assert paths(top_schematic(), "top", "top") == [[]]
    assert paths(top_schematic(), "top", "mirror") == [["xc", "xm"]]


def test_break_in_a_flat_top():
    flat = flat_top()
    owner, net, device = find_break(flat, top_schematic(), "mirror", "c1r", "vss")
    assert (owner, net) == ("top", "xc_xm_c1r")
    assert flat["top"][1][device].split()[0] == "Xc_xm_xqs"
    assert paths({**top_schematic(), **flat}, "top", owner) == [[]]


def test_fan_out_in_a_flat_top():
    flat = flat_top()
    owner, net, terminals = find_break(flat, top_schematic(), "followers", "fb", towards=("vk",))
    body = flat[owner][1]
    assert (owner, net) == ("top", "xf_fb")
    assert sorted((body[row].split()[0], place) for row, place in terminals) == [("X5", 1), ("Xf_xqf", 2), ("Xf_xqt", 2)]


def test_split_of_a_flat_top():
    text = (CASES / "tian_top_flat.spice").read_text()
    split = subcircuits(split_netlist(text, *find_break(flat_top(), top_schematic(), "followers", "fb", towards=("vk",))))
    body = [line.lower() for line in split["top"][1]]
    assert "x4 vcc xf_fb gnd rppd l=186.8u w=0.5u b=0" in body
    assert "x5 xf_fb_tian xf_vk gnd rppd l=295.11u w=0.5u b=0" in body
    assert "xf_xqf vcc xf_fb_tian vbias gnd npn13g2 nx=1" in body
    assert "xf_xqt vcc xf_fb_tian vtail gnd npn13g2 nx=1" in body
    assert "cw0 xf_fb gnd 4.2e-15" in body and "cw1 xc_xm_c1r xf_fb 1.1e-17" in body
    assert body[-2:] == ["vtian xf_fb_tian xf_fb dc 0 ac 1", "itian 0 xf_fb dc 0 ac 0"]
    assert sum("xf_fb_tian" in line for line in body) == 4


@pytest.mark.parametrize("towards", [("vbias",), ("vk", "vtail"), ("xf_vk",)])
def test_flat_top_fan_out_without_its_resistor(towards):
    with pytest.raises(ValueError, match="expected npn13G2 bases"):
        find_break(flat_top(), top_schematic(), "followers", "fb", towards=towards)


@pytest.mark.parametrize("base, emitter", [("b1r", "vss"), ("c1r", "vcc"), ("nothing", None)])
def test_no_such_device_in_a_flat_top(base, emitter):
    with pytest.raises(ValueError, match="expected one npn13G2"):
        find_break(flat_top(), top_schematic(), "mirror", base, emitter)


def test_flat_top_without_its_schematic():
    with pytest.raises(ValueError, match="no subcircuit mirror"):
        find_break(flat_top(), mirror_cells(), "mirror", "c1r")
