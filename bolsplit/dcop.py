import argparse
import os
import re
from pathlib import Path

import numpy as np

from bolsplit.raw import read_raw

# one line of the expanded netlist per bipolar device, terminals first
DEVICE = re.compile(r"^[ \t]*\d+[ \t]*:[ \t]*(q\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)
# written by .option savecurrents
CURRENT = re.compile(r"^i\(@(q\S+)\[ic\]\)$")


def devices(listing):
    found = {}
    for name, collector, base, emitter, rest in DEVICE.findall(Path(listing).read_text()):
        found[name.lower()] = (collector.lower(), base.lower(), emitter.lower(), "npn13g2" in rest.lower())
    return found


def transistors(listing):
    found = {name: (collector, base, emitter) for name, (collector, base, emitter, npn13g2) in devices(listing).items() if npn13g2}
    if not found:
        raise ValueError(f"{listing}: no npn13G2 in the expanded netlist")
    return found


def node_trace(plot, node):
    if node == "0":
        return np.zeros(len(next(iter(plot.values()))))
    name = f"v({node})"
    if name not in plot:
        raise ValueError(f"node {node} is not in the raw file")
    return plot[name]


def node_voltage(plot, node):
    return node_trace(plot, node)[-1]


def collector_emitter(transistors, plot):
    return {name: node_voltage(plot, collector) - node_voltage(plot, emitter)
            for name, (collector, _, emitter) in transistors.items()}


def collector_base(transistors, plot):
    return {name: node_voltage(plot, collector) - node_voltage(plot, base)
            for name, (collector, base, _) in transistors.items()}


def collector_currents(plot):
    currents = {match.group(1): values[-1] for name, values in plot.items() if (match := CURRENT.match(name))}
    if not currents:
        raise ValueError("no collector currents in the raw file; the deck needs .option savecurrents")
    return currents


def check_devices(listing, currents):
    # a listing or raw file cut short misses devices that the other one holds
    listed = devices(listing)
    unlisted = sorted(set(currents) - set(listed))
    unsaved = sorted(name for name, (_, _, _, npn13g2) in listed.items() if npn13g2 and name not in currents)
    if unlisted or unsaved:
        raise ValueError(f"the listing and the raw file disagree: {len(unlisted)} devices not listed "
                         f"({', '.join(unlisted[:3])}), {len(unsaved)} without a current ({', '.join(unsaved[:3])})")


def group_current(currents, pattern):
    members = [current for name, current in currents.items() if pattern in name]
    if not members:
        raise ValueError(f"no device matches {pattern!r}")
    return sum(members)


def same_net(node, net):
    # a flat extracted cell names x1/n as x1_n, where the schematic gives x1.n
    node, net = node.replace(".", "_"), net.lower().replace(".", "_")
    return node == net or node.endswith("_" + net)


def collector_current(listing, currents, net):
    members = [currents[name] for name, (collector, _, _) in transistors(listing).items() if same_net(collector, net)]
    if not members:
        raise ValueError(f"no npn13G2 has its collector on {net!r}")
    return sum(members)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.dcop",
                                     description="highest collector-emitter voltage, lowest collector-base voltage and group currents at the end of a transient")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--group", action="append", default=[], metavar="NAME=PATTERN",
                        help="print NAME as the summed collector current in mA of devices whose name holds PATTERN")
    parser.add_argument("--collector", action="append", default=[], metavar="NAME=NET",
                        help="print NAME as the summed collector current in mA of the npn13G2 whose collector is on NET")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    groups = [group.partition("=") for group in arguments.group]
    nets = [group.partition("=") for group in arguments.collector]
    for name, equals, pattern in groups + nets:
        if not name or not equals or not pattern:
            parser.error(f"group {name}{equals}{pattern} is not NAME=PATTERN")
    folder = Path(arguments.folder)

    plot = read_raw(folder / "dc.raw")
    currents = collector_currents(plot)
    check_devices(folder / "listing.txt", currents)
    found = transistors(folder / "listing.txt")
    voltages = collector_emitter(found, plot)
    worst = max(voltages, key=voltages.get)
    junctions = collector_base(found, plot)
    lowest = min(junctions, key=junctions.get)
    sums = [(name, collector_current(folder / "listing.txt", currents, net)) for name, _, net in nets]
    sums += [(name, group_current(currents, pattern.lower())) for name, _, pattern in groups]
    print(f"# highest vce in {worst} of {len(voltages)} devices")
    print(f"vce_max_v = {voltages[worst]:.6g}")
    print(f"# lowest vcb in {lowest}")
    print(f"vcb_min_v = {junctions[lowest]:.6g}")
    for name, current in sums:
        print(f"{name} = {current * 1e3:.6g}")


if __name__ == "__main__":
    main()
