import argparse
import os
import re
from pathlib import Path

from bolsplit.raw import read_raw

# one line of the expanded netlist per npn13G2, terminals first
TRANSISTOR = re.compile(r"^\s*\d+\s*:\s*(q\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*npn13g2", re.IGNORECASE | re.MULTILINE)


def transistors(listing):
    found = [(name.lower(), collector.lower(), emitter.lower())
             for name, collector, base, emitter in TRANSISTOR.findall(Path(listing).read_text())]
    if not found:
        raise ValueError(f"{listing}: no npn13G2 in the expanded netlist")
    return found


def node_voltage(plot, node):
    if node == "0":
        return 0.0
    name = f"v({node})"
    if name not in plot:
        raise ValueError(f"node {node} is not in the raw file")
    return plot[name][-1]


def collector_emitter(listing, plot):
    return {name: node_voltage(plot, collector) - node_voltage(plot, emitter)
            for name, collector, emitter in transistors(listing)}


def collector_currents(plot):
    # written by .option savecurrents as i(@q.path.qnpn13g2[ic])
    currents = {name[3:-5]: values[-1] for name, values in plot.items()
                if name.startswith("i(@q") and name.endswith("[ic])")}
    if not currents:
        raise ValueError("no collector currents in the raw file; the deck needs .option savecurrents")
    return currents


def group_current(currents, pattern):
    members = [current for name, current in currents.items() if pattern in name]
    if not members:
        raise ValueError(f"no device matches {pattern!r}")
    return sum(members)


def main():
    parser = argparse.ArgumentParser(description="highest collector-emitter voltage and group currents at the end of a transient")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--group", action="append", default=[], metavar="NAME=PATTERN",
                        help="print NAME as the summed collector current in mA of devices whose name holds PATTERN")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(arguments.folder)

    plot = read_raw(folder / "dc.raw")
    voltages = collector_emitter(folder / "listing.txt", plot)
    worst = max(voltages, key=voltages.get)
    print(f"# highest vce in {worst} of {len(voltages)} devices")
    print(f"vce_max_v = {voltages[worst]:.6g}")

    if arguments.group:
        currents = collector_currents(plot)
        for group in arguments.group:
            name, equals, pattern = group.partition("=")
            if not equals or not pattern:
                parser.error(f"group {group!r} is not NAME=PATTERN")
            print(f"{name} = {group_current(currents, pattern.lower()) * 1e3:.6g}")


if __name__ == "__main__":
    main()
