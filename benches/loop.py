import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bolsplit.raw import read_raw
from bolsplit.tian import find_break, instance, measure, paths, probe_runs, split_netlist, subcircuits

TOP = "bolsplit"
DUT = "xdut"
PARENTS = ["circuit/lna_core.spice", "circuit/bolsplit.spice"]
FIXTURE = "benches/package.spice"
SETTLE = "tran 1u 40u 0 10n"
SETTLE_END = 40e-6
DRIFT_V = 1e-3
OPERATING_V = 5e-3


def schematic_text(path):
    # a parent file with the files that it includes
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".include":
            out.append(schematic_text(path.parent / words[1].strip("'\"")))
        else:
            out.append(line)
    return "\n".join(out)


def parent_text(whole, netlist):
    # the levels above the cells that the top reaches, unless signoff hands them over as cells
    needed, queue = set(), [TOP]
    while queue:
        name = queue.pop()
        if name in needed or name not in whole:
            continue
        needed.add(name)
        queue += [call[2] for call in map(instance, whole[name][1]) if call]
    out = []
    for name in sorted(needed - set(netlist)):
        ports, body = whole[name]
        out += [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    return "\n".join(out) + "\n"


def spiceinit(folder):
    # signoff's own init, else the kit's osdi devices
    for path in [folder, *folder.parents]:
        own = path / "spice" / ".spiceinit"
        if own.is_file():
            text = own.read_text()
            break
    else:
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        if not osdi.is_dir():
            raise RuntimeError("no .spiceinit and no kit osdi folder")
        text = "".join(f"osdi {device}\n" for device in sorted(osdi.glob("*.osdi")))
    # the ip ground pin must stay apart from node 0
    for line in ("set num_threads=1", "set no_auto_gnd"):
        if line not in text.splitlines():
            text += line + "\n"
    return text


def deck(title, includes, supply, options, control):
    return "\n".join([
        f"* {title}",
        *(f".include {path}" for path in includes),
        *options,
        supply,
        "vemf emf 0 dc 0",
        "xsrc emf src rfsource",
        "xpkg src rfin emitter supply vcc gnd package",
        f"{DUT} rfin emitter outp outn vcc gnd {TOP}",
        "xload outp outn gnd mixer_load",
        ".control",
        "set num_threads=1",
        *control,
        "quit 0",
        ".endc",
        ".end",
        ""])


def run(folder, stem, text, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / f"{stem}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    missing = [name for name in outputs if not (folder / name).exists()]
    if result.returncode != 0 or errors or missing:
        raise RuntimeError(f"the {stem} run failed, see {stem}.log")


def node_voltages(plot, point):
    # ngspice's own nodes, since osdi internal nodes carry # and cannot be set
    return {name[2:-1]: values[point].real for name, values in plot.items()
            if name.startswith("v(") and all(c.isalnum() or c in "._" for c in name[2:-1])}


def settle(folder, stem, includes, vdd, floating=frozenset()):
    # a supply ramp starts every self-biased block, so the ac runs linearise the started state
    text = deck(f"{stem}: whole amplifier after a supply ramp", includes,
                f"vsup supply 0 pwl 0 0 10u {vdd}",
                # gear and 10 ns steps ride through the self-heating stalls of the hbt model
                [".option method=gear interp"],
                [SETTLE, f"write {stem}_settle.raw"])
    run(folder, f"{stem}_settle", text, [f"{stem}_settle.raw"])
    plot = read_raw(folder / f"{stem}_settle.raw")
    end = plot["time"][-1].real
    if abs(end - SETTLE_END) > 1e-9:
        raise RuntimeError(f"the settling transient stopped at {end:.4g} s")
    final, before = node_voltages(plot, -1), node_voltages(plot, -2)
    drift = max((node for node in final if node.split(".")[-1] not in floating), key=lambda node: abs(final[node] - before[node]))
    if abs(final[drift] - before[drift]) > DRIFT_V:
        raise RuntimeError(f"not settled after the ramp, {drift} still moves {final[drift] - before[drift]:.3g} V in the last microsecond")
    return final


def floating_nets(text):
    # nets that only capacitors reach, or resistors of a teraohm and more, have no defined dc level
    anchored, seen = set(), set()
    for line in text.lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or words[0][0] in "*.+":
            continue
        kind = words[0][0]
        nets = words[1:3] if kind in "rcl" else words[1:-1]
        seen.update(nets)
        if kind == "c":
            continue
        if kind == "r" and len(words) > 3:
            try:
                if float(words[3]) >= 1e12:
                    continue
            except ValueError:
                pass
        anchored.update(nets)
    return seen - anchored


def nodeset(voltages, per_line=6):
    items = [f"v({node})={value:.9g}" for node, value in voltages.items()]
    return [(".nodeset " if k == 0 else "+ ") + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def loop_bench(stem, cell, base, emitter=None, towards=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(spiceinit(folder))

    # the cells that signoff hands over, cut at the break, and the levels above them
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    netlist = subcircuits(text)
    own = ROOT / "circuit" / f"{cell}.spice"
    schematic = subcircuits("\n".join(schematic_text(path) for path in [ROOT / path for path in PARENTS] + [own] if path.exists()))
    owner, net, device = find_break(netlist, schematic, cell, base, emitter, towards)
    whole = {**schematic, **netlist}
    found = paths(whole, TOP, owner)
    if len(found) != 1:
        raise RuntimeError(f"{TOP} holds {len(found)} instances of {owner}")
    path = ".".join([DUT] + found[0])
    (folder / f"{stem}_cells.spice").write_text(split_netlist(text, owner, net, device))
    (folder / f"{stem}_parents.spice").write_text(parent_text(whole, netlist))
    includes = [header, f"{stem}_cells.spice", f"{stem}_parents.spice", ROOT / FIXTURE]

    floating = floating_nets(text)
    settled = settle(folder, stem, includes, vdd, floating)
    judged = {node: value for node, value in settled.items() if node.split(".")[-1] not in floating}

    # the plain newton start, then gmin stepping alone, then klu
    for options in ([], [".option noopiter"], [".option klu"]):
        text = deck(f"{stem}: loop gain of {cell}, tian probe at {net} in {owner}", includes, f"vsup supply 0 dc {vdd}",
                    options + nodeset(settled),
                    ["op", f"write {stem}_op.raw", *probe_runs(path, net, stem)])
        try:
            run(folder, stem, text, [f"{stem}_op.raw", f"{stem}_voltage.txt", f"{stem}_current.txt"])
        except RuntimeError as error:
            print(f"# {error}, next start", file=sys.stderr)
            continue
        operating = node_voltages(read_raw(folder / f"{stem}_op.raw"), 0)
        worst = max(judged, key=lambda node: abs(operating.get(node, float("inf")) - judged[node]))
        if abs(operating.get(worst, float("inf")) - judged[worst]) <= OPERATING_V:
            break
        print(f"# the operating point left the settled state at {worst}, next start", file=sys.stderr)
    else:
        raise RuntimeError(f"no operating point at the settled state, see {stem}.log")

    margin, cross = measure(folder, stem)
    print(f"# worst unity-gain crossing at {cross:.4g} Hz")
    print(f"pm_deg = {margin:.2f}")


def main(stem, cell, base, emitter=None, towards=None):
    try:
        loop_bench(stem, cell, base, emitter, towards)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{stem}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # every path out of fb in ptat_bias: the vbias and vtail followers and the cascode divider
    main("loop", "ptat_bias", "fb", towards=("vk",))
