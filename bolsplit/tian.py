import argparse
import os
from pathlib import Path

import numpy as np

from bolsplit.spice import read_wrdata

SWEEP = "dec 40 10 10g"


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    # name to (ports, body lines), names in lower case as ngspice keeps them
    cells, name = {}, None
    for line in joined_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            cells[name][1].append(line)
    return cells


def instance(line):
    # name, nodes and subcircuit of an x line
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 3 or not words[0].startswith("x"):
        return None
    return words[0], words[1:-1], words[-1]


def paths(cells, top, target):
    # instance paths from top down to every instance of target, the empty path when top is target
    if top == target:
        return [[]]
    found = []
    for call in map(instance, cells[top][1]):
        if call is None:
            continue
        name, _, kind = call
        if kind == target:
            found.append([name])
        elif kind in cells:
            found += [[name] + path for path in paths(cells, kind, target)]
    return found


def flat_name(cells, host, path, net):
    # a flat host names a net of the cell at the end of path by its instance path, x1/n as x1_n
    levels = [host]
    for name in path:
        levels.append(next(call[2] for call in map(instance, cells[levels[-1]][1]) if call and call[0] == name))
    missing = [level for level in levels if level not in cells]
    if missing:
        raise ValueError(f"no schematic of {', '.join(missing)} to name its nets in the flat {host}")
    for depth in reversed(range(len(path))):
        ports = cells[levels[depth + 1]][0]
        if net not in ports:
            return "_".join(path[: depth + 1] + [net])
        nodes = next(call[1] for call in map(instance, cells[levels[depth]][1]) if call and call[0] == path[depth])
        net = nodes[ports.index(net)]
    return net


def find_break(netlist, schematic, cell, base, emitter=None, towards=None):
    # the npn13g2 whose base is the break net, in the cell itself or in a flat parent that holds it.
    # with towards, the whole fan-out of the net: every npn13g2 base on it, and every rppd from it
    # to one of the towards nets
    if cell in netlist:
        owner, nets = cell, (base, emitter)
    else:
        hosts = [(host, path) for host in netlist if host in schematic for path in paths(schematic, host, cell)]
        if len(hosts) != 1:
            raise ValueError(f"the netlist has no subcircuit {cell}, and {len(hosts)} of its flat cells hold {cell} in the schematics")
        owner, path = hosts[0]
        nets = tuple(net and flat_name(schematic, owner, path, net) for net in (base, emitter))
        towards = towards and tuple(flat_name(schematic, owner, path, net) for net in towards)
    ports, body = netlist[owner]
    if nets[0] in ports:
        raise ValueError(f"the break net {nets[0]} is a port of {owner}")
    if towards is not None:
        return owner, nets[0], fan_out(body, nets[0], towards)
    found = []
    for index, line in enumerate(body):
        call = instance(line)
        if call and call[2] == "npn13g2" and len(call[1]) >= 3 and call[1][1] == nets[0] and nets[1] in (None, call[1][2]):
            found.append(index)
    if len(found) != 1:
        where = f"base {nets[0]}" + (f" and emitter {nets[1]}" if nets[1] else "")
        raise ValueError(f"expected one npn13G2 with {where} in {owner}, found {len(found)}")
    return owner, nets[0], found[0]


def fan_out(body, net, towards):
    # (line, word) of each receiving terminal on net
    found, resistors = [], 0
    for index, line in enumerate(body):
        call = instance(line)
        if call is None:
            continue
        _, nodes, kind = call
        if kind == "npn13g2" and len(nodes) >= 3 and nodes[1] == net:
            found.append((index, 2))
        elif kind == "rppd" and len(nodes) >= 2 and net in nodes[:2] and set(nodes[:2]) - {net} <= set(towards) and nodes[0] != nodes[1]:
            found.append((index, 1 + nodes[:2].index(net)))
            resistors += 1
    if not found or resistors != len(towards):
        raise ValueError(f"expected npn13G2 bases and one rppd to each of {', '.join(towards)} on {net}, "
                         f"found {len(found) - resistors} bases and {resistors} rppd")
    return found


def probe(net):
    # vtian runs from the driving side (net) to the receiving base (net_tian),
    # itian injects into the driving side
    return [f"vtian {net}_tian {net} dc 0 ac 1",
            f"itian 0 {net} dc 0 ac 0"]


def split_netlist(text, owner, net, device):
    # the device's base, or each listed terminal, moves to the receiving side of the probe
    out, name, index = [], None, 0
    for line in joined_lines(text):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            name, index = words[1], 0
        elif words[:1] == [".ends"]:
            if name == owner:
                out += probe(net)
            name = None
        elif name and words and not words[0].startswith("*"):
            terminals = [(device, 2)] if isinstance(device, int) else device
            for place in (position for row, position in terminals if name == owner and row == index):
                words[place] = f"{net}_tian"
                line = " ".join(words)
            index += 1
        out.append(line)
    return "\n".join(out) + "\n"


def probe_runs(path, net, stem, sweep=SWEEP):
    # the voltage run, then the current run, each written as driving side, receiving side, probe current
    where = f"{path}." if path else ""
    vectors = f"v({where}{net}) v({where}{net}_tian) i(v.{where}vtian)"
    return [f"ac {sweep}",
            f"wrdata {stem}_voltage.txt {vectors}",
            f"alter @v.{where}vtian[acmag] = 0",
            f"alter @i.{where}itian[acmag] = 1",
            f"ac {sweep}",
            f"wrdata {stem}_current.txt {vectors}"]


def read_probe(path):
    table = read_wrdata(path, 9)
    frequency = table[:, 0]
    if np.abs(table[:, 0::3] - frequency[:, None]).max() > 1e-9 * frequency.max():
        raise ValueError(f"{path}: the frequency columns disagree")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise ValueError(f"{path}: frequencies are not positive and increasing")
    driving, receiving, current = (table[:, 1 + 3 * k] + 1j * table[:, 2 + 3 * k] for k in range(3))
    return frequency, driving, receiving, current


def return_ratio(voltage_run, current_run):
    frequency, driving, receiving, _ = voltage_run
    other, _, _, current = current_run
    if len(frequency) != len(other) or np.abs(frequency - other).max() > 1e-9 * frequency.max():
        raise ValueError("the voltage and current runs have different frequencies")

    # middlebrook's combination of the voltage and current injection ratios
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -driving / receiving
        ti = (1 + current) / -current
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.isfinite(gain).all():
        raise ValueError("the probe runs give a loop gain that is not finite")
    return frequency, gain


def crossings(frequency, gain):
    # a loop that is positive at the lowest frequency is either unstable or holds a part that is
    # unstable on its own, and the margin alone cannot tell which
    if abs(gain[0]) <= 1 or gain[0].real <= 0:
        raise ValueError(f"loop gain at {frequency[0]:.4g} Hz is {gain[0]:.4g}, not a negative feedback above one, so no margin can be read")
    if abs(gain[-1]) >= 1:
        raise ValueError(f"loop gain is still {abs(gain[-1]):.4g} at {frequency[-1]:.4g} Hz")

    # every unity-gain crossing, interpolated on log magnitude and log frequency
    level = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    found = []
    for k in np.flatnonzero((level[1:] >= 0) != (level[:-1] >= 0)):
        share = level[k] / (level[k] - level[k + 1])
        cross = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        found.append((cross, np.degrees(phase[k] + share * (phase[k + 1] - phase[k]))))
    return found


def phase_margin(frequency, gain):
    # the worst margin over every crossing, with its frequency
    margin, cross = min((180 + phase, cross) for cross, phase in crossings(frequency, gain))
    return float(margin), float(cross)


def measure(folder, stem):
    folder = Path(folder)
    voltage_run = read_probe(folder / f"{stem}_voltage.txt")
    current_run = read_probe(folder / f"{stem}_current.txt")
    return phase_margin(*return_ratio(voltage_run, current_run))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.tian", description="phase margin from the two runs of a tian probe")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stem", default="loop", help="the runs are STEM_voltage.txt and STEM_current.txt")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    margin, cross = measure(arguments.folder, arguments.stem)
    print(f"# worst unity-gain crossing at {cross:.4g} Hz")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
