import csv
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bolsplit.model import CENTRE, Amplifier, load

DOC = Path("doc")
BUILD = Path("build/datasheet")
RUN = Path("build/signoff/bolsplit")
VALUES = RUN / "spec" / "values.csv"
REPORT = RUN / "report.json"
CONFIGS = [Path("signoff/bolsplit.limits.toml"), Path("signoff/bolsplit.toml")]
TWOTONE = DOC / "twotone.csv"
COMPRESSION = DOC / "compression.csv"
CORNERS = ["typ", "slow", "slow_hot", "fast", "fast_cold", "skew_hot"]
RAMPS = ["100n", "10u", "1m"]
COMMAND = "make datasheet (tools/datasheet.py)"


def sim(config, bench, out, samples=0):
    command = ["signoff", "sim", config, bench, "--corner", "typ", "--samples", str(samples), "--out", str(out), "-j", "2"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited {result.returncode}: {(result.stdout + result.stderr)[-800:]}")
    return out / "spec" / bench


def rows():
    specs = []
    for path in CONFIGS:
        specs += tomllib.loads(path.read_text()).get("spec", [])
    return specs


def values():
    if not VALUES.exists():
        raise RuntimeError(f"no {VALUES}: run signoff run signoff/bolsplit.toml first")
    with VALUES.open() as handle:
        table = list(csv.DictReader(handle))
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise RuntimeError(f"{VALUES} is empty or has other columns")
    return table


def number(value):
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"at least {number(spec['min'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    return "reported"


def source_of(spec):
    # every bench of the run simulates the ip extracted whole
    if spec["figure"].startswith("model."):
        return "model, on the extracted ip"
    if spec["figure"].endswith("area_um2"):
        return "layout"
    return "extracted ip"


def worst_of(spec, numbers):
    if "min" in spec and "max" in spec:
        centre = (spec["min"] + spec["max"]) / 2
        return max(numbers, key=lambda item: abs(item[0] - centre))
    return min(numbers) if "min" in spec else max(numbers)


def table_rows(specs, measured):
    about = lambda spec: spec.get("about", spec["name"]).replace("|", "\\|")
    lines = ["| Row | Limit | Unit | Typical | Worst | Where | Source |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        found = [row for row in measured if row["row"] == spec["name"]]
        if not found:
            lines.append(f"| {about(spec)} | {limit_text(spec)} | {spec.get('unit', '')} | | | not in the run | |")
            continue
        numbers = [(float(row["value"]), row["where"]) for row in found]
        typical = [item for item in numbers if item[1].split()[0].strip(",") == "typ"]
        typ = number(worst_of(spec, typical)[0]) if typical else ""
        worst = worst_of(spec, numbers)
        kind = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {about(spec)}{kind} | {limit_text(spec)} | {spec.get('unit', '')} | {typ} | "
                     f"{number(worst[0])} | {worst[1]} | {source_of(spec)} |")
    return lines


def plot_ac(nominal, samples):
    data = np.loadtxt(nominal / "typ" / "curves_ac.txt")
    frequency, gain, reflection, imbalance, phase = data[:, 0] / 1e9, data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    figure, axes = plt.subplots(1, 1, figsize=(5.6, 3.4))
    axes.plot(frequency, gain, label="gain (dB)")
    axes.plot(frequency, reflection, label="S11 (dB)")
    axes.axvspan(2.40, 2.48, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.suptitle("gain and S11 at typ, extracted ip", fontsize=9)
    save(figure, "datasheet_gain_s11.png")

    spread = [np.loadtxt(folder / "curves_ac.txt") for folder in sorted(samples.glob("typ_sample_*"))]
    if len(spread) != 30:
        raise RuntimeError(f"{len(spread)} mismatch samples of the curves, expected 30")
    band = (frequency >= 2.2) & (frequency <= 2.7)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True)
    for run in spread:
        top.plot(run[band, 0] / 1e9, run[band, 5], color="0.75", linewidth=0.6)
        bottom.plot(run[band, 0] / 1e9, run[band, 7], color="0.75", linewidth=0.6)
    top.plot(frequency[band], imbalance[band], color="C0")
    bottom.plot(frequency[band], phase[band], color="C0")
    top.set_ylabel("outp over outn (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.axvspan(2.40, 2.48, color="0.9")
        axes.grid(True, alpha=0.3)
    figure.suptitle("balance at typ, nominal and 30 mismatch samples, extracted ip", fontsize=9)
    save(figure, "datasheet_balance.png")
    worst = max(abs(run[np.argmin(abs(run[:, 0] - 2.44e9)), 5]) for run in spread)
    return worst


def plot_noise(nominal):
    data = np.loadtxt(nominal / "typ" / "curves_noise.txt")
    figure, axes = plt.subplots(1, 1, figsize=(5.6, 3.0))
    axes.plot(data[:, 0] / 1e9, data[:, 1])
    axes.axvspan(2.40, 2.48, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, alpha=0.3)
    figure.suptitle("noise figure at typ, 290 K source, extracted ip", fontsize=9)
    save(figure, "datasheet_noise.png")


def plot_startup(folder):
    figure, axes = plt.subplots(1, 1, figsize=(5.6, 3.2))
    for ramp in RAMPS:
        runs = [path for path in folder.glob(f"typ_tramp_{ramp}*") if (path / "startup.txt").exists()]
        if len(runs) != 1:
            raise RuntimeError(f"no start-up run for the {ramp} ramp in {folder}")
        data = np.loadtxt(runs[0] / "startup.txt")
        axes.plot(data[:, 0] * 1e6, data[:, 1] * 1e3, label=f"{ramp}s ramp")
    axes.set_xscale("symlog", linthresh=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("supply current (mA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.suptitle("start-up at typ, 2.5 V, extracted ip", fontsize=9)
    save(figure, "datasheet_startup.png")


def plot_linearity(parameters, record):
    model = Amplifier(parameters)
    single = Amplifier(parameters, dc_termination=True)
    h1 = abs(model.gain(CENTRE)) * 0.5
    h3 = sum(single.third_terms(CENTRE, CENTRE).values())
    first = model.gain(CENTRE) * 0.5
    iip3 = model.iip3_dbm()
    power = np.linspace(-50, -5, 46)
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
    gain_db = 20 * np.log10(np.abs(first + 0.75 * h3 * emf ** 2) / 0.5)
    gain_small = 20 * math.log10(h1 / 0.5)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 5.0), sharex=True)
    # a third-order series holds to a few dB of compression only
    valid = gain_db > gain_small - 2
    top.plot(power[valid], gain_db[valid], label="model, third order, to 2 dB of compression")
    top.set_ylabel("gain (dB)")
    top.legend()
    tone = power + gain_small
    product = 3 * power - 2 * iip3 + gain_small
    bottom.plot(power, tone, label="tone, model")
    bottom.plot(power, product, label="lower product, model")
    typical = [row for row in record if row["corner"] == "typ" and row["outcome"] == "ran"]
    if typical:
        # each transistor point sits at its own product-to-tone ratio below the model's tone line
        offset = gain_small - (float(typical[0]["tone_lower_dbv"]) - float(typical[0]["ptone_dbm"]))
        bottom.plot([float(row["ptone_dbm"]) for row in typical], [float(row["tone_lower_dbv"]) + offset for row in typical], "o", label="tone, transistors")
        bottom.plot([float(row["ptone_dbm"]) for row in typical], [float(row["product_lower_dbv"]) + offset for row in typical], "s", label="product, transistors")
    bottom.set_xlabel("available power a tone (dBm)")
    bottom.set_ylabel("input plus gain (dBm)")
    bottom.set_ylim(-140, 20)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    bottom.legend(fontsize=7)
    figure.suptitle("compression and two-tone products at typ, 2.432 and 2.448 GHz", fontsize=9)
    save(figure, "datasheet_linearity.png")


def save(figure, name):
    figure.text(0.01, 0.005, f"generated by {COMMAND}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)


def two_tone_table(measured, record):
    model = {row["where"]: float(row["value"]) for row in measured if row["row"] == "iip3"}
    lines = ["| Corner | Model IIP3 (dBm) | Transistors, -30 dBm a tone (dBm) | Transistors, -36 dBm a tone (dBm) | Model less transistors at -36 dBm (dB) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        runs = {row["ptone_dbm"]: row for row in record if row["corner"] == corner}
        def cell(level):
            row = runs.get(level)
            if row is None:
                return "not run"
            return f"{float(row['iip3_lower_dbm']):.2f}" if row["outcome"] == "ran" else row["outcome"]
        low = runs.get("-36")
        difference = f"{model[corner] - float(low['iip3_lower_dbm']):+.2f}" if corner in model and low and low["outcome"] == "ran" else ""
        lines.append(f"| {corner} | {model[corner]:.2f} | {cell('-30')} | {cell('-36')} | {difference} |" if corner in model
                     else f"| {corner} | not in the run | {cell('-30')} | {cell('-36')} | |")
    return lines


def compression_table():
    if not COMPRESSION.exists():
        raise RuntimeError(f"no {COMPRESSION}: run make compression at typ and slow_hot first")
    with COMPRESSION.open() as handle:
        record = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    lines = ["| Corner | Input 1 dB point (dBm) | Gain at -40 dBm (dB) | Commit |", "|---|---|---|---|"]
    for corner in CORNERS:
        runs = [row for row in record if row["corner"] == corner]
        if not runs:
            continue
        small = [row for row in runs if row["ptone_dbm"] == "-40"]
        point = runs[0]["p1db_dbm"] if runs[0]["outcome"] == "ran" else runs[0]["outcome"]
        lines.append(f"| {corner} | {point} | {float(small[0]['gain_db']):.2f} | {runs[0]['commit']} |" if small
                     else f"| {corner} | {point} | | {runs[0]['commit']} |")
    if len(lines) == 2:
        raise RuntimeError(f"{COMPRESSION} holds no corner")
    return lines


def main():
    measured = values()
    if not REPORT.exists():
        raise RuntimeError(f"no {REPORT}: run signoff run signoff/bolsplit.toml first")
    verdict = json.loads(REPORT.read_text())["verdict"]
    power = [float(row["value"]) for row in measured if row["row"] == "power"]
    if len(power) != 1:
        raise RuntimeError(f"{len(power)} values of the row power in {VALUES}")
    if not TWOTONE.exists():
        raise RuntimeError(f"no {TWOTONE}: run make twotone at each corner first")
    with TWOTONE.open() as handle:
        record = list(csv.DictReader(line for line in handle if not line.startswith("#")))

    nominal = sim("tools/curves.toml", "curves", BUILD / "curves")
    samples = sim("tools/curves.toml", "curves", BUILD / "curves_samples", samples=30)
    # the start-up runs and the model of the same signoff run
    startup = RUN / "spec" / "startup"
    parameters = load(RUN / "spec" / "model" / "typ" / "parameters.json")

    worst_sample = plot_ac(nominal, samples)
    plot_noise(nominal)
    plot_startup(startup)
    plot_linearity(parameters, record)

    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "circuit", "benches", "bolsplit", "layout", "signoff", "tools"],
                      capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes to its sources"
    text = [
        "# bolsplit datasheet",
        "",
        "bolsplit is a 2.44 GHz low-noise amplifier on IHP SG13G2 for a WLAN receiver. A base-coupled differential stage turns a 50-ohm single-ended input, "
        "matched by two bondwires, into a balanced output for a mixer, with no balun and no on-chip inductor. "
        f"It runs from 2.25 to 2.75 V and draws {power[0] / 2.5:.1f} mA at 2.5 V (row power).",
        "",
        f"Generated by {COMMAND} at commit {commit}. The rows come from the last `signoff run signoff/bolsplit.toml` in this checkout "
        f"(`{VALUES}`, verdict {verdict}). The IP is extracted whole from its layout (lna_core, ptat_bias, ef_buffer and the top cell's routing and decoupling), "
        "in the package and into the mixer load of the README. The corners are typ (27 C, 2.5 V), slow (-40 C, 2.25 V), slow_hot (85 C, 2.25 V), "
        "fast (85 C, 2.75 V), fast_cold (-40 C, 2.75 V) and skew_hot (hbt at wcs against res and cap at bcs, 85 C, 2.25 V). Rows with samples run 30 fixed-seed mismatch samples. The offset row is without mismatch. Over the 30 samples of the row bias_mismatch at typ the offset has a sigma of 8.02 mV (-15.8 to 18.7 mV), in the run of `.ci/run` on a fresh clone that the README names under Results. "
        "Source says where a row's figure comes from.",
        "",
        "## Rows",
        "",
        *table_rows(rows(), measured),
        "",
        "## IIP3, model and transistors",
        "",
        "The model (`bolsplit/model.py`, the model bench of the same run) gives IIP3 at the lower product of two tones at 2.432 and 2.448 GHz. "
        "The transistor two-tone of the whole amplifier is the record of `make twotone` (`doc/twotone.md`).",
        "",
        *two_tone_table(measured, record),
        "",
        "## Curves",
        "",
        "Each plot is generated by this command from the runs named in its title, at typ.",
        "",
        "![gain and S11](datasheet_gain_s11.png)",
        "",
        "![noise figure](datasheet_noise.png)",
        "",
        f"![balance](datasheet_balance.png)\n\nThe worst imbalance of the 30 samples at 2.44 GHz is {worst_sample:.2f} dB.",
        "",
        "![compression and two-tone products](datasheet_linearity.png)\n\nThe compression curve is the model's third-order single tone, drawn to 2 dB of compression. The transistor points are the two-tone record at typ, each placed by its own ratio of product to tone.",
        "",
        "![start-up](datasheet_startup.png)",
        "",
        "## Input compression",
        "",
        "The input 1 dB compression point at 2.44 GHz, from the transistors of the extracted IP, is the record of `make compression` (`doc/compression.md`).",
        "",
        *compression_table(),
        "",
        "## Layout",
        "",
        "![layout of bolsplit](bolsplit_layout.png)\n\nThe top cell, drawn by `make layout`: lna_core in the middle, ef_buffer above it with the supply decoupling at its sides, ptat_bias below.",
        "",
    ]
    (DOC / "datasheet.md").write_text("\n".join(text))
    print(f"wrote {DOC / 'datasheet.md'} and its plots")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
