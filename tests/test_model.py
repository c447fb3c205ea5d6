import json
import math
import subprocess
import sys

import pytest

from bolsplit.model import F1, F2, Amplifier, Table, figures, intercept_dbm, load
from bolsplit.tian import subcircuits
from helpers import ROOT, bench

CASES = ROOT / "tests" / "cases"

FREQUENCY = [1e3, 8.0005e6, 16e6, 2.40e9, 2.416e9, 2.432e9, 2.44e9, 2.448e9, 2.464e9, 2.48e9, 4.864e9, 4.88e9, 4.896e9]


def flat(value, frequency=FREQUENCY):
    return [[complex(value).real, complex(value).imag]] * len(frequency)


def by_frequency(function):
    return [[complex(function(f)).real, complex(function(f)).imag] for f in FREQUENCY]


def amplifier(g2=0.0, g3=0.0, feedback=lambda f: 0.0, control=0.4, output=60.0, gain=0.9, source=2.0, transistors=None):
    # one core transistor q1 into a linear buffer: a balanced pair of output per ampere, then gain and -gain per volt
    core = {
        "elements": ["q1"], "coefficients": {"q1": [0.1, g2, g3]},
        "control": {"source": {"q1": flat(control)}, "q1": {"q1": by_frequency(feedback)}},
        "output": {"source": [[[source, 0], [-source, 0]]] * len(FREQUENCY), "q1": [[[output, 0], [-output, 0]]] * len(FREQUENCY)},
    }
    buffer = {
        "elements": ["fp"], "coefficients": {"fp": [0.02, 0.0, 0.0]},
        "control": {"inp": {"fp": flat(0.05)}, "inn": {"fp": flat(0)}, "fp": {"fp": flat(40)}},
        "output": {"inp": flat(gain), "inn": flat(-gain), "fp": flat(40)},
    }
    model_gain = 2 * gain * source / 0.5
    reference = model_gain * 0.5 if transistors is None else transistors
    return {"frequency": FREQUENCY, "core": core, "buffer": buffer, "transistors": {"gain": flat(reference)}}


def test_third_order_coefficient_gives_its_intercept():
    parameters = amplifier(g3=2.0)
    model = Amplifier(parameters)
    # emf amplitude where |h1| v = 3/4 |h3| v^3, h1 = 2 gain source, h3 = 2 gain output g3 control^3
    emf = math.sqrt(4 / 3 * (2 * 0.9 * 2.0) / (2 * 0.9 * 60.0 * 2.0 * 0.4 ** 3))
    expected = 10 * math.log10(emf ** 2 / 400 / 1e-3)
    assert model.iip3_dbm() == pytest.approx(expected, abs=1e-9)
    assert model.gain(F1) == pytest.approx(2 * 0.9 * 2.0 / 0.5)


def test_sign_of_the_third_order_coefficient_does_not_matter():
    assert Amplifier(amplifier(g3=-2.0)).iip3_dbm() == pytest.approx(Amplifier(amplifier(g3=2.0)).iip3_dbm())


def test_second_order_path_changes_intercept_by_its_terminations():
    # feedback of q1's own second-order current: -0.3 V/A at DC, -1.2 V/A at 16 MHz, -4.0 V/A near 4.9 GHz
    def feedback(f):
        return -0.3 if f < 1e4 else -1.2 if f < 1e8 else -4.0 if f > 4e9 else 0.0
    parameters = amplifier(g2=1.5, feedback=feedback)
    two_tone = Amplifier(parameters).iip3_dbm()
    single_tone = Amplifier(parameters, dc_termination=True).iip3_dbm()
    # h3 = 2/3 g2^2 c^3 (2 m(16 MHz) + m(4.864 GHz)), so the intercepts differ by the ratio of the brackets
    expected = 10 * math.log10(abs(2 * -1.2 + -4.0) / abs(2 * -0.3 + -4.0))
    assert single_tone - two_tone == pytest.approx(expected, abs=1e-9)
    emf = math.sqrt(4 / 3 * (2 * 0.9 * 2.0) / (2 * 0.9 * 60.0 * 2 / 3 * 1.5 ** 2 * 0.4 ** 3 * abs(2 * -1.2 - 4.0)))
    assert two_tone == pytest.approx(10 * math.log10(emf ** 2 / 400 / 1e-3), abs=1e-9)


def test_third_and_second_order_terms_add_with_their_signs():
    def feedback(f):
        return -2.0 if f < 1e8 or f > 4e9 else 0.0
    g2, g3 = 1.5, 2.0
    bracket = g3 + 2 / 3 * g2 ** 2 * 3 * -2.0
    emf = math.sqrt(4 / 3 * (2 * 0.9 * 2.0) / (2 * 0.9 * 60.0 * abs(bracket) * 0.4 ** 3))
    assert Amplifier(amplifier(g2=g2, g3=g3, feedback=feedback)).iip3_dbm() == pytest.approx(10 * math.log10(emf ** 2 / 400 / 1e-3), abs=1e-9)


def test_gain_error_both_ways():
    exact = 2 * 0.9 * 2.0
    for scale in (10 ** (1 / 20), 10 ** (-1 / 20)):
        out, _, _ = figures(amplifier(g3=2.0, transistors=exact * scale))
        assert out["gain_error_db"] == pytest.approx(1.0, abs=1e-9)
    out, _, _ = figures(amplifier(g3=2.0))
    assert out["gain_error_db"] == pytest.approx(0.0, abs=1e-9)


def test_linear_amplifier_has_no_intercept():
    assert intercept_dbm(1.0, 0.0) == math.inf


def test_response_missing_a_frequency_fails():
    table = Table([1e3, 2.44e9], [1, 2])
    assert table(-2.44e9) == 2
    with pytest.raises(ValueError):
        table(16e6)
    with pytest.raises(ValueError):
        Table([1e3, 2.44e9], [1])


def test_missing_element_coefficients_fail():
    parameters = amplifier(g3=1.0)
    parameters["core"]["coefficients"]["q1"] = [0.1, 0.0]
    with pytest.raises(ValueError):
        Amplifier(parameters)


def test_missing_and_garbled_bench_output_fails(tmp_path):
    with pytest.raises(ValueError):
        load(tmp_path / "parameters.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(amplifier(g3=1.0))[:-40])
    with pytest.raises(ValueError):
        load(garbled)
    partial = tmp_path / "partial.json"
    parameters = amplifier(g3=1.0)
    del parameters["transistors"]
    partial.write_text(json.dumps(parameters))
    with pytest.raises(ValueError):
        load(partial)
    for path in (garbled, partial, tmp_path / "none.json"):
        result = subprocess.run([sys.executable, "-m", "bolsplit.model", str(path)], capture_output=True, text=True)
        assert result.returncode == 1 and "iip3_dbm" not in result.stdout


def test_cut_response_fails(tmp_path):
    parameters = amplifier(g3=1.0)
    parameters["core"]["control"]["q1"]["q1"] = parameters["core"]["control"]["q1"]["q1"][:-1]
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(parameters))
    result = subprocess.run([sys.executable, "-m", "bolsplit.model", str(path)], capture_output=True, text=True)
    assert result.returncode == 1 and "iip3_dbm" not in result.stdout


def top_cases():
    schematic = (CASES / "model_top.spice").read_text()
    flat = (CASES / "model_top_flat.spice").read_text()
    return schematic, flat


def test_buffer_inputs_of_a_flat_top():
    model = bench("model")
    schematic, text = top_cases()
    cells, flat = subcircuits(schematic), subcircuits(text)
    whole = {**cells, **flat}
    buffer = model.elements(flat, cells, whole, "ef_buffer", model.BUFFER)
    assert {name: element["owner"] for name, element in buffer.items()} == {"fp": "bolsplit", "fn": "bolsplit"}
    assert buffer["fp"]["nodes"] == [["xdut.xbuf_col", "xdut.colp", "outp", "gnd"]]
    assert buffer["fn"]["devices"] == [("xbuf_col", "coln", "outn", "gnd", 2)]
    assert model.buffer_nets(cells) == {"outp", "outn", "xbuf_col"}
    moved = model.moved_inputs(whole, cells, buffer)
    changed = [(old, new) for old, new in zip(flat["bolsplit"][1], moved) if old != new]
    assert changed == [("Xbuf_xqfp xbuf_col colp outp gnd npn13g2 nx=2", "Xbuf_xqfp xbuf_col bufp outp gnd npn13g2 nx=2"),
                       ("Xbuf_xqfn xbuf_col coln outn gnd npn13g2 nx=2", "Xbuf_xqfn xbuf_col bufn outn gnd npn13g2 nx=2"),
                       ("Cw1 colp xbuf_col 4.6e-17", "Cw1 bufp xbuf_col 4.6e-17"),
                       ("Cw3 colp outp 8.2e-16", "Cw3 bufp outp 8.2e-16")]
    assert subcircuits(model.with_body(text, "bolsplit", moved))["bolsplit"][1] == moved


def test_buffer_inputs_of_a_hierarchical_top():
    model = bench("model")
    cells = subcircuits(top_cases()[0])
    buffer = model.elements(cells, cells, cells, "ef_buffer", model.BUFFER)
    assert buffer["fp"]["owner"] == "ef_buffer"
    assert buffer["fp"]["nodes"] == [["xdut.xbuf.col", "xdut.colp", "outp", "gnd"]]
    moved = model.moved_inputs(cells, cells, buffer)
    changed = [(old, new) for old, new in zip(cells["bolsplit"][1], moved) if old != new]
    assert changed == [("xbuf colp coln outp outn vtail vcc gnd ef_buffer", "xbuf bufp bufn outp outn vtail vcc gnd ef_buffer")]


def test_flat_top_with_another_load_on_the_buffer_inputs_fails():
    model = bench("model")
    schematic, text = top_cases()
    cells = subcircuits(schematic.replace(".ends ef_buffer", "xcin inp gnd cap_cmim w=10u l=10u\n.ends ef_buffer"))
    flat = subcircuits(text)
    buffer = model.elements(flat, cells, {**cells, **flat}, "ef_buffer", model.BUFFER)
    with pytest.raises(ValueError, match="xcin of ef_buffer"):
        model.moved_inputs({**cells, **flat}, cells, buffer)


def test_flat_top_without_a_follower_fails():
    model = bench("model")
    schematic, text = top_cases()
    cells, flat = subcircuits(schematic), subcircuits(text.replace("Xbuf_xqfn xbuf_col coln", "Xbuf_xqfn xbuf_col vcc"))
    with pytest.raises(ValueError, match="element fn"):
        model.elements(flat, cells, {**cells, **flat}, "ef_buffer", model.BUFFER)


def test_top_without_its_buffer_instance_fails():
    model = bench("model")
    cells = subcircuits(top_cases()[0])
    buffer = model.elements(cells, cells, cells, "ef_buffer", model.BUFFER)
    ports, body = cells["bolsplit"]
    cells["bolsplit"] = (ports, [line for line in body if not line.startswith("xbuf")])
    with pytest.raises(ValueError, match="on 0 lines"):
        model.moved_inputs(cells, cells, buffer)
