import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def write_wrdata(path, columns):
    table = np.column_stack(columns)
    Path(path).write_text("".join(" " + " ".join(f"{value: .8e}" for value in row) + " \n" for row in table))


def write_sparam(path, frequency, s):
    columns = []
    for row in range(3):
        for column in range(3):
            columns += [frequency, s[:, row, column].real, s[:, row, column].imag]
    write_wrdata(path, columns)


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype(float)
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header = "\n".join(lines) + "\n"
    if binary:
        Path(path).write_bytes((header + "Binary:\n").encode() + table.astype("<f8").tobytes())
    else:
        points = "".join(f" {index}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n" for index, row in enumerate(table))
        Path(path).write_text(header + "Values:\n" + points)


def ngspice(deck, folder):
    # the ip ground pin is a node named gnd, which ngspice would otherwise tie to 0
    Path(folder, ".spiceinit").write_text("set no_auto_gnd\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^(Error|Fatal)", output, re.MULTILINE), output
    return output


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def module(name, *arguments, environment=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", f"bolsplit.{name}", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env={**clean, **(environment or {})})


def bench(name):
    # a command bench as a module, for its netlist steps
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded
