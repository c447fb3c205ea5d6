import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
F1, F2 = 2.432e9, 2.448e9
CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
GROUPS = {"q1": "Q1", "q2": "conversion", "q4": "conversion", "fp": "buffer", "fn": "buffer"}


# complex responses against frequency, conjugated at negative frequencies
class Table:

    def __init__(self, frequency, values):
        self.frequency = np.asarray(frequency, dtype=float)
        self.values = np.asarray(values, dtype=complex)
        if self.values.shape[0] != len(self.frequency):
            raise ValueError(f"{self.values.shape[0]} values for {len(self.frequency)} frequencies")

    def __call__(self, f):
        index = np.flatnonzero(np.isclose(self.frequency, abs(f), rtol=1e-9, atol=1e-3))
        if len(index) != 1:
            raise ValueError(f"no response at {abs(f):.6g} Hz")
        value = self.values[index[0]]
        return np.conj(value) if f < 0 else value


def complex_list(pairs):
    values = np.asarray(pairs, dtype=float)
    if values.ndim < 2 or values.shape[-1] != 2:
        raise ValueError("a response is not a list of (real, imaginary) pairs")
    return values[..., 0] + 1j * values[..., 1]


# each element's collector current beyond its small-signal part is g2 u^2 + g3 u^3
# of its own base-emitter voltage u, and the blocks' linear responses carry the rest,
# so each second-order current meets the impedances at its own frequency
# (dc_termination moves the difference tone to the lowest frequency benched)
class Amplifier:

    def __init__(self, parameters, dc_termination=False):
        frequency = parameters["frequency"]
        core, buffer = parameters["core"], parameters["buffer"]
        self.core = list(core["elements"])
        self.buffer = list(buffer["elements"])
        self.coefficients = {name: tuple(values) for name, values in {**core["coefficients"], **buffer["coefficients"]}.items()}
        for name in self.core + self.buffer:
            if name not in self.coefficients or len(self.coefficients[name]) != 3:
                raise ValueError(f"no g1, g2, g3 for element {name}")
        table = lambda pairs: Table(frequency, complex_list(pairs))

        # core: controls and output pair per unit source emf or injected current
        self.core_control = {drive: {name: table(core["control"][drive][name]) for name in self.core} for drive in ["source"] + self.core}
        self.core_output = {drive: table(core["output"][drive]) for drive in ["source"] + self.core}

        # buffer: controls and differential output per unit input voltage or injected current
        self.buffer_control = {drive: {name: table(buffer["control"][drive][name]) for name in self.buffer} for drive in ["inp", "inn"] + self.buffer}
        self.buffer_output = {drive: table(buffer["output"][drive]) for drive in ["inp", "inn"] + self.buffer}
        self.lowest = min(frequency)
        self.dc_termination = dc_termination

    def at(self, f):
        # a difference tone read at the lowest frequency benched, as a single tone sees it
        if self.dc_termination and abs(f) < 1e8:
            return math.copysign(self.lowest, f) if f else self.lowest
        return f

    # first order

    def core_out(self, drive, f):
        return self.core_output[drive](f)

    def buffer_gain(self, f):
        return np.array([self.buffer_output["inp"](f), self.buffer_output["inn"](f)])

    def gain(self, f):
        # differential output over half the emf, as the ac bench reads it
        return complex(self.buffer_gain(f) @ self.core_out("source", f)) / 0.5

    def control(self, name, f):
        if name in self.core:
            return self.core_control["source"][name](f)
        inputs = self.core_out("source", f)
        return self.buffer_control["inp"][name](f) * inputs[0] + self.buffer_control["inn"][name](f) * inputs[1]

    # second order

    def second(self, name, fa, fb):
        # second-order control of an element for unit tones at fa and fb
        fs = self.at(fa + fb)
        core_currents = {k: self.coefficients[k][1] * self.control(k, fa) * self.control(k, fb) for k in self.core}
        if name in self.core:
            return sum(self.core_control[k][name](fs) * current for k, current in core_currents.items())
        inputs = sum(self.core_out(k, fs) * current for k, current in core_currents.items())
        own = sum(self.buffer_control[m][name](fs) * self.coefficients[m][1] * self.control(m, fa) * self.control(m, fb) for m in self.buffer)
        return self.buffer_control["inp"][name](fs) * inputs[0] + self.buffer_control["inn"][name](fs) * inputs[1] + own

    # third order

    def third_current(self, name, f1, f2):
        # symmetrised third-order current of an element at 2 f1 - f2
        _, g2, g3 = self.coefficients[name]
        u1, u2 = self.control(name, f1), self.control(name, -f2)
        mixed = 2 * u1 * self.second(name, f1, -f2) + u2 * self.second(name, f1, f1)
        return g3 * u1 * u1 * u2 + 2 / 3 * g2 * mixed

    def third_terms(self, f1, f2):
        # each element's share of the output at 2 f1 - f2
        f3 = 2 * f1 - f2
        terms = {}
        for name in self.core:
            terms[name] = complex(self.buffer_gain(f3) @ self.core_out(name, f3)) * self.third_current(name, f1, f2)
        for name in self.buffer:
            terms[name] = self.buffer_output[name](f3) * self.third_current(name, f1, f2)
        return terms

    def iip3_dbm(self, f1=F1, f2=F2):
        # the tones of emf amplitude v meet the products where |h1| v = 3/4 |h3| v^3
        h1 = abs(self.gain(f1)) * 0.5
        h3 = abs(sum(self.third_terms(f1, f2).values()))
        return intercept_dbm(h1, h3)

    def term_iip3_dbm(self, f1=F1, f2=F2):
        # the intercept that each group of elements would give alone
        h1 = abs(self.gain(f1)) * 0.5
        groups = {}
        for name, value in self.third_terms(f1, f2).items():
            groups[GROUPS.get(name, name)] = groups.get(GROUPS.get(name, name), 0) + value
        return {group: intercept_dbm(h1, abs(value)) for group, value in groups.items()}


def intercept_dbm(h1, h3):
    if h3 == 0:
        return math.inf
    emf = math.sqrt(4 / 3 * h1 / h3)
    return 10 * math.log10(emf ** 2 / (8 * SOURCE_OHM) / 1e-3)


def noise_figure_db(parameters, amplifier, f):
    # core noise through the buffer's differential gain, plus the buffer's own
    noise = parameters["noise"]
    frequency = noise["frequency"]
    core = Table(frequency, complex_list(noise["core_v2"]))(f).real
    own = Table(frequency, complex_list(noise["buffer_v2"]))(f).real
    gain = amplifier.buffer_gain(f)
    differential = (gain[0] - gain[1]) / 2
    source = 4 * BOLTZMANN * T0 * SOURCE_OHM * abs(amplifier.gain(f) * 0.5) ** 2
    return 10 * math.log10((abs(differential) ** 2 * core + own) / source)


def imbalance_db(amplifier, f):
    pair = amplifier.buffer_gain(f) * amplifier.core_out("source", f)
    return abs(20 * math.log10(abs(pair[0]) / abs(pair[1])))


def band(parameters):
    return [f for f in parameters["frequency"] if BAND[0] - 1 <= f <= BAND[1] + 1]


def figures(parameters):
    amplifier = Amplifier(parameters)
    single = Amplifier(parameters, dc_termination=True)
    points = band(parameters)
    transistors = Table(parameters["frequency"], complex_list(parameters["transistors"]["gain"]))
    model_db = {f: 20 * math.log10(abs(amplifier.gain(f))) for f in points}
    transistor_db = {f: 20 * math.log10(abs(transistors(f)) / 0.5) for f in points}
    out = {
        "iip3_dbm": amplifier.iip3_dbm(F1, F2),
        "iip3_upper_dbm": amplifier.iip3_dbm(F2, F1),
        "iip3_dc_termination_dbm": single.iip3_dbm(F1, F2),
        "gain_error_db": max(abs(model_db[f] - transistor_db[f]) for f in points),
        "model_gain_db": model_db[min(points, key=lambda f: abs(f - CENTRE))],
        "transistor_gain_db": transistor_db[min(points, key=lambda f: abs(f - CENTRE))],
        "model_imbalance_db": max(imbalance_db(amplifier, f) for f in points),
    }
    if "noise" in parameters:
        noise_points = [f for f in parameters["noise"]["frequency"] if BAND[0] - 1 <= f <= BAND[1] + 1]
        out["model_nf_db"] = max(noise_figure_db(parameters, amplifier, f) for f in noise_points)
    terms = amplifier.term_iip3_dbm(F1, F2)
    return out, terms, amplifier


def load(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    for key in ("frequency", "core", "buffer", "transistors"):
        if key not in parameters:
            raise ValueError(f"{path}: no {key}")
    return parameters


def describe(parameters, amplifier, terms):
    lines = ["| Element | Block | g1 (mS) | g2 (mS/V) | g3 (mS/V2) |", "|---|---|---|---|---|"]
    for name in amplifier.core + amplifier.buffer:
        g1, g2, g3 = amplifier.coefficients[name]
        lines.append(f"| {name} | {GROUPS.get(name, name)} | {g1 * 1e3:.2f} | {g2 * 1e3:.4g} | {g3 * 1e3:.4g} |")
    lines += ["", "| Termination of Q1's second-order current | DC | 16 MHz | 4.864 GHz |", "|---|---|---|---|"]
    low, beat, double = amplifier.lowest, F2 - F1, 2 * F1
    feedback = [-amplifier.core_control["q1"]["q1"](f) * amplifier.coefficients["q1"][0] for f in (low, beat, double)]
    lines.append("| fed back to its own base-emitter voltage, g1 z / (1 + g1 z) | " + " | ".join(f"{abs(value):.3f}" for value in feedback) + " |")
    reach = [abs(amplifier.core_out("q1", f)[0] - amplifier.core_out("q1", f)[1]) for f in (low, beat, double)]
    lines.append("| differential core output per ampere (ohm) | " + " | ".join(f"{value:.1f}" for value in reach) + " |")
    lines += ["", "| Term of IIP3 at the lower product | Alone (dBm) |", "|---|---|"]
    lines += [f"| {group} | {value:.2f} |" for group, value in terms.items()]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.model", description="the behavioural model of bolsplit from its block benches")
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--terms", action="store_true", help="print the parameters and the terms of IIP3")
    arguments = parser.parse_args()
    try:
        parameters = load(arguments.parameters)
        out, terms, amplifier = figures(parameters)
    except (ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if arguments.terms:
        print(describe(parameters, amplifier, terms) + "\n")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
