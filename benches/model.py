import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bolsplit.model import figures
from bolsplit.raw import read_raw
from bolsplit.tian import flat_name, instance, joined_lines, paths, subcircuits
from loop import FIXTURE, PARENTS, TOP, parent_text, run, schematic_text, spiceinit

DUT = "xdut"
BAND = "lin 11 2.40g 2.48g"
SWEEPS = [BAND, "lin 3 4.864g 4.896g", "lin 3 1k 16meg"]
# elements: collector, base and emitter nets in their block's cell, any emitter where none is given
CORE = {"q1": ("c1", "b1", None), "q2": ("colp", "b", "e2"), "q4": ("coln", "b", "e4r")}
BUFFER = {"fp": ("col", "inp", "outp"), "fn": ("col", "inn", "outn")}
# the buffer's inputs and the nets that drive them in the buffer runs
INPUTS = {"inp": "bufp", "inn": "bufn"}
# the core's load resistors, as the source of the buffer bench
DRIVE_OHM = 80
TONE_HZ = 200e6
TONE_V = 8e-3


def owner_of(netlist, schematic, cell):
    # the cell itself, or the flat cell of the netlist that holds it
    if cell in netlist:
        return cell, lambda net: net
    hosts = [(host, path) for host in netlist if host in schematic for path in paths(schematic, host, cell)]
    if len(hosts) != 1:
        raise ValueError(f"the netlist has no subcircuit {cell}, and {len(hosts)} of its flat cells hold it")
    host, path = hosts[0]
    return host, lambda net: flat_name(schematic, host, path, net)


def node(whole, path, net):
    # the name that ngspice gives a net of the cell at the end of path below the top instance
    levels = [TOP]
    for name in path:
        levels.append(next(call[2] for call in map(instance, whole[levels[-1]][1]) if call and call[0] == name))
    for depth in reversed(range(len(path))):
        ports = whole[levels[depth + 1]][0]
        if net not in ports:
            return ".".join([DUT] + path[: depth + 1] + [net])
        nodes = next(call[1] for call in map(instance, whole[levels[depth]][1]) if call and call[0] == path[depth])
        net = nodes[ports.index(net)]
    return net if net in whole[TOP][0] else f"{DUT}.{net}"


def elements(netlist, schematic, whole, cell, wanted):
    # every npn13g2 of each element, as (collector, base, emitter, substrate, nx), with its node names
    owner, name = owner_of(netlist, schematic, cell)
    found = paths(whole, TOP, owner)
    if len(found) != 1:
        raise ValueError(f"{TOP} holds {len(found)} instances of {owner}")
    path = found[0]
    out = {}
    for element, (collector, base, emitter) in wanted.items():
        c, b, e = name(collector), name(base), emitter and name(emitter)
        devices = []
        for line in netlist[owner][1]:
            call = instance(line)
            if call and call[2] == "npn13g2" and call[1][:2] == [c, b] and e in (None, call[1][2]):
                nx = re.search(r"\bnx\s*=\s*(\d+)", line.lower())
                devices.append((*call[1][:4], int(nx.group(1)) if nx else 1))
        if not devices or len({device[4] for device in devices}) != 1:
            raise ValueError(f"element {element}: {len(devices)} npn13G2 with collector {c} and base {b} in {owner}")
        out[element] = {"owner": owner, "devices": devices,
                        "nodes": [[node(whole, path, net) for net in device[:4]] for device in devices]}
    return out


def with_lines(text, owner, lines):
    out, name = [], None
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            name = words[1]
        elif words[:1] == [".ends"]:
            if name == owner:
                out += lines
            name = None
        out.append(line)
    return "\n".join(out) + "\n"


def with_body(text, owner, body):
    out, name = [], None
    for line in joined_lines(text):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            name = words[1]
            if name == owner:
                out += [line, *body]
                continue
        elif words[:1] == [".ends"]:
            name = None
        if name != owner:
            out.append(line)
    return "\n".join(out) + "\n"


def buffer_nets(schematic):
    # nets of the flat top that only the buffer reaches, its inputs left out
    found = paths(schematic, TOP, "ef_buffer")
    if len(found) != 1:
        raise ValueError(f"{TOP} holds {len(found)} instances of ef_buffer")
    ports, body = schematic["ef_buffer"]
    nets = set(ports) | {net for call in map(instance, body) if call for net in call[1]}
    shared = {net for call in map(instance, schematic[TOP][1]) if call and call[0] != found[0][0] for net in call[1]}
    return {flat_name(schematic, TOP, found[0], net) for net in nets - set(INPUTS)} - shared


def moved_inputs(whole, schematic, buffer):
    # the top's body with the buffer's inputs on the drive nets, as the nodes of the ef_buffer instance
    # of a hierarchical top, or as the follower bases of a flat one
    flat = {element["owner"] for element in buffer.values()} == {TOP}
    if flat:
        for call in map(instance, schematic["ef_buffer"][1]):
            if call and set(call[1]) & set(INPUTS) and not (call[2] == "npn13g2" and tuple(call[1][:3]) in BUFFER.values()):
                raise ValueError(f"{call[0]} of ef_buffer is on its inputs and is no follower, so a flat top cannot move it")
        moves = {("npn13g2", *device[:3]): {2: INPUTS[BUFFER[name][1]]} for name, element in buffer.items() for device in element["devices"]}
        expected = sum(len(element["devices"]) for element in buffer.values())
        # wiring from an input to a net of the buffer moves with the buffer, since the buffer's response
        # is taken per volt at its inputs. the core keeps the rest of the wiring on colp and coln
        inputs = {device[1]: INPUTS[BUFFER[name][1]] for name, element in buffer.items() for device in element["devices"]}
        own = buffer_nets(schematic)
    else:
        ports = whole["ef_buffer"][0]
        moves = {"ef_buffer": {1 + ports.index(port): net for port, net in INPUTS.items()}}
        expected = 1
    moved, count = [], 0
    for line in whole[TOP][1]:
        call = instance(line)
        key = call and ((call[2], *call[1][:3]) if flat else call[2])
        words = line.split()
        if key in moves:
            for place, net in moves[key].items():
                words[place] = net
            line = " ".join(words)
            count += 1
        elif flat and words[0].lower().startswith("c") and len(words) >= 4:
            ends = [word.lower() for word in words[1:3]]
            if any(end in inputs for end in ends) and any(end in own for end in ends):
                words[1:3] = [inputs.get(end, end) for end in ends]
                line = " ".join(words)
        moved.append(line)
    if count != expected:
        raise ValueError(f"moved the buffer's inputs on {count} lines of {TOP}, expected {expected}")
    return moved


def injection(element, name, amplitude=1.0):
    share = amplitude / len(element["devices"])
    return [f"iinj_{name}_{k} {device[0]} {device[2]} dc 0 ac {share:.12g}" for k, device in enumerate(element["devices"])]


def deck(title, includes, lines, control, solver=""):
    return "\n".join([f"* {title}", *(f".include {path}" for path in includes), *lines, solver,
                      ".control", "set num_threads=1", *control, "quit 0", ".endc", ".end", ""])


def simulate(folder, stem, title, includes, lines, control, outputs):
    # klu with more newton steps finds the operating point without gmin stepping, three times faster.
    # it has no noise analysis, so the noise runs switch back to sparse
    for solver in (".option klu itl1=500", ""):
        try:
            run(folder, stem, deck(title, includes, lines, control, solver), outputs)
            return
        except RuntimeError as error:
            failure = error
            print(f"# {error}, {'next with the sparse solver' if solver else 'no other solver'}", file=sys.stderr)
    raise failure


def vectors(groups):
    names = {f"v({net})" for group in groups for element in group.values() for device in element["nodes"] for net in device[1:3]}
    return sorted(names | {"v(outp)", "v(outn)", "v(gnd)", "v(emf)", f"v({DUT}.colp)", f"v({DUT}.coln)"})


def ac_runs(stem, saved):
    control = []
    for k, sweep in enumerate(SWEEPS):
        control += [f"ac {sweep}", f"write {stem}_{k}.raw {' '.join(saved)}"]
    return control


def read_runs(folder, stem):
    plots = [read_raw(folder / f"{stem}_{k}.raw") for k in range(len(SWEEPS))]
    merged = {}
    for plot in plots:
        for name, values in plot.items():
            merged.setdefault(name, []).extend(values)
    merged = {name: np.array(values) for name, values in merged.items()}
    merged["frequency"] = merged["frequency"].real
    return merged


def base_emitter(plot, element):
    # base-emitter voltage, the mean over the element's devices
    return np.mean([plot[f"v({nodes[1]})"] - plot[f"v({nodes[2]})"] for nodes in element["nodes"]], axis=0)


def pairs(values):
    return [[float(np.real(value)), float(np.imag(value))] for value in values]


def coefficients(folder, header, bias, found):
    # each element's transistor at its own bias, one slow tone on its base-emitter voltage, so its
    # collector current beyond the small-signal part is fitted as a polynomial of that voltage
    lines, saved = [], []
    for name, element in found.items():
        c, b, e, s = (bias[net] for net in element["nodes"][0])
        nx = element["devices"][0][4]
        lines += [f"vc_{name} c_{name} 0 dc {c:.9g}", f"ve_{name} e_{name} 0 dc {e:.9g}", f"vs_{name} s_{name} 0 dc {s:.9g}",
                  f"vb_{name} b_{name} 0 dc {b:.9g} sin({b:.9g} {TONE_V} {TONE_HZ:.6g})",
                  f"x{name} c_{name} b_{name} e_{name} s_{name} npn13G2 Nx={nx}"]
        saved += [f"i(vc_{name})", f"v(b_{name})"]
    period = 1 / TONE_HZ
    control = [f"tran {period / 400:.6g} {5 * period:.6g} {3 * period:.6g} {period / 400:.6g}",
               f"linearize {' '.join(saved)}", f"write tone.raw {' '.join(saved)}"]
    text = deck("model: each element's transistor at its bias, one tone on its base", [header], lines + [".option reltol=1e-6"], control)
    run(folder, "tone", text, ["tone.raw"])
    plot = read_raw(folder / "tone.raw")
    out, currents = {}, {}
    for name, element in found.items():
        drive = plot[f"v(b_{name})"].real - bias[element["nodes"][0][1]]
        current = -plot[f"i(vc_{name})"].real
        fit = np.polynomial.polynomial.polyfit(drive, current, 5)
        count = len(element["devices"])
        out[name] = [float(fit[1] * count), float(fit[2] * count), float(fit[3] * count)]
        currents[name] = float(fit[0] * count)
    return out, currents


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(spiceinit(folder))

    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    netlist = subcircuits(text)
    schematic = subcircuits("\n".join(schematic_text(ROOT / path) for path in PARENTS + ["circuit/ef_buffer.spice"]))
    whole = {**schematic, **netlist}
    core = elements(netlist, schematic, whole, "bcd_core", CORE)
    buffer = elements(netlist, schematic, whole, "ef_buffer", BUFFER)
    saved = vectors([core])
    parents = parent_text(whole, netlist)
    (folder / "model_parents.spice").write_text(parents)
    includes = [header, "model_cells.spice", "model_parents.spice", ROOT / FIXTURE]
    fixture = [f"vsup supply 0 dc {vdd:.6g}", "xsrc emf src rfsource",
               "xpkg src rfin emitter supply vcc gnd package", f"{DUT} rfin emitter outp outn vcc gnd {TOP}",
               "xload outp outn gnd mixer_load"]

    # core: the whole amplifier, from the source and from a current at each core element
    drives = {"source": []} | {name: injection(core[name], name) for name in core}
    core_plots = {}
    for drive, lines in drives.items():
        cells = with_lines(text, core[drive]["owner"], lines) if lines else text
        (folder / "model_cells.spice").write_text(cells)
        source = "vemf emf 0 dc 0 ac 1" if drive == "source" else "vemf emf 0 dc 0 ac 0"
        control = ["op", "write model_op.raw"] if drive == "source" else []
        control += ac_runs(f"core_{drive}", saved)
        outputs = [f"core_{drive}_{k}.raw" for k in range(len(SWEEPS))]
        deck_includes = includes
        if drive == "source":
            # the source held at 290 K for the noise run, as in the noise bench
            deck_includes = includes + [ROOT / "benches" / "source290.inc"]
            control += ["option sparse", f"noise v(xdut.colp, xdut.coln) vemf {BAND}", "setplot previous", "write core_noise.raw onoise_spectrum"]
            outputs += ["model_op.raw", "core_noise.raw"]
        simulate(folder, f"core_{drive}", f"model: core, driven from {drive}", deck_includes, fixture + [source], control, outputs)
        core_plots[drive] = read_runs(folder, f"core_{drive}")
    bias = {name: values[0].real for name, values in read_raw(folder / "model_op.raw").items() if name.startswith("v(")}
    bias = {name[2:-1]: value for name, value in bias.items()}
    frequency = core_plots["source"]["frequency"]

    # buffer: its inputs moved off the core to two sources of the core's load resistance at the core's idle level
    ports = whole[TOP][0]
    levels = {side: bias[f"{DUT}.col{side}"] - bias["gnd"] for side in "pn"}
    body = moved_inputs(whole, schematic, buffer) + [
        f"rdrp drvp bufp {DRIVE_OHM} noisy=0", f"vdrp drvp gnd dc {levels['p']:.9g} ac 0",
        f"rdrn drvn bufn {DRIVE_OHM} noisy=0", f"vdrn drvn gnd dc {levels['n']:.9g} ac 0"]
    if TOP in netlist:
        buffer_text, buffer_parents = with_body(text, TOP, body), parents
    else:
        buffer_text, buffer_parents = text, parent_text({**whole, TOP: (ports, body)}, netlist)
    buffer_includes = [header, "model_cells.spice", "model_buffer_parents.spice", ROOT / FIXTURE]
    moved_buffer = {name: {**element, "nodes": [[c, f"{DUT}.{INPUTS[BUFFER[name][1]]}", e, s] for c, _, e, s in element["nodes"]]}
                    for name, element in buffer.items()}
    (folder / "model_buffer_parents.spice").write_text(buffer_parents)
    buffer_saved = sorted(set(vectors([moved_buffer])) | {f"v({DUT}.bufp)", f"v({DUT}.bufn)"})
    buffer_plots = {}
    for drive in ["inp", "inn"] + list(buffer):
        cells = buffer_text
        control = []
        if drive == "inp":
            control = [f"alter @v.{DUT}.vdrp[acmag] = 1"]
        elif drive == "inn":
            control = [f"alter @v.{DUT}.vdrn[acmag] = 1"]
        else:
            cells = with_lines(buffer_text, buffer[drive]["owner"], injection(buffer[drive], drive))
        (folder / "model_cells.spice").write_text(cells)
        control += ac_runs(f"buffer_{drive}", buffer_saved)
        outputs = [f"buffer_{drive}_{k}.raw" for k in range(len(SWEEPS))]
        if drive == "inp":
            control += ["option sparse", f"noise v(outp, outn) v.{DUT}.vdrp {BAND}", "setplot previous", "write buffer_noise.raw onoise_spectrum"]
            outputs.append("buffer_noise.raw")
        simulate(folder, f"buffer_{drive}", f"model: buffer, driven from {drive}", buffer_includes, fixture + ["vemf emf 0 dc 0"], control, outputs)
        buffer_plots[drive] = read_runs(folder, f"buffer_{drive}")
    (folder / "model_cells.spice").write_text(text)

    # the buffer's responses per volt at its inputs, from the two drive runs
    inputs = np.array([[buffer_plots[d]["v(xdut.bufp)"], buffer_plots[d]["v(xdut.bufn)"]] for d in ("inp", "inn")])
    inverse = np.linalg.inv(np.transpose(inputs, (2, 1, 0)))
    def per_volt(values):
        stacked = np.transpose(np.array(values), (1, 0))
        return np.einsum("fd,fdi->fi", stacked, inverse)
    differential = {d: buffer_plots[d]["v(outp)"] - buffer_plots[d]["v(outn)"] for d in buffer_plots}
    buffer_control = {name: per_volt([base_emitter(buffer_plots[d], moved_buffer[name]) for d in ("inp", "inn")]) for name in buffer}
    buffer_output = per_volt([differential["inp"], differential["inn"]])

    every = {**core, **buffer}
    gains, currents = coefficients(folder, header, bias, every)
    core_noise, buffer_noise = (read_raw(folder / f"{block}_noise.raw") for block in ("core", "buffer"))
    band = core_noise["frequency"].real
    if not np.allclose(buffer_noise["frequency"].real, band):
        raise ValueError("the core and buffer noise runs have different frequencies")

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp,
        "frequency": [float(f) for f in frequency],
        "core": {
            "elements": list(core), "coefficients": {name: gains[name] for name in core},
            "control": {d: {name: pairs(base_emitter(core_plots[d], core[name])) for name in core} for d in drives},
            "output": {d: [[pairs([p])[0], pairs([n])[0]] for p, n in zip(core_plots[d]["v(xdut.colp)"], core_plots[d]["v(xdut.coln)"])] for d in drives},
        },
        "buffer": {
            "elements": list(buffer), "coefficients": {name: gains[name] for name in buffer},
            "control": {"inp": {name: pairs(buffer_control[name][:, 0]) for name in buffer},
                        "inn": {name: pairs(buffer_control[name][:, 1]) for name in buffer},
                        **{d: {name: pairs(base_emitter(buffer_plots[d], moved_buffer[name])) for name in buffer} for d in buffer}},
            "output": {"inp": pairs(buffer_output[:, 0]), "inn": pairs(buffer_output[:, 1]),
                       **{d: pairs(differential[d]) for d in buffer}},
        },
        "transistors": {"gain": pairs(core_plots["source"]["v(outp)"] - core_plots["source"]["v(outn)"])},
        "noise": {"frequency": [float(f) for f in band], "core_v2": pairs(core_noise["onoise_spectrum"].real ** 2),
                  "buffer_v2": pairs(buffer_noise["onoise_spectrum"].real ** 2)},
        "currents_ma": {name: value * 1e3 for name, value in currents.items()},
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    out, terms, _ = figures(parameters)
    for name, value in currents.items():
        print(f"# {name} collector current at its bias {value * 1e3:.3f} mA")
    for group, value in terms.items():
        print(f"# term {group} alone {value:.2f} dBm")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
