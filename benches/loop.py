import cmath
import math
import os
import re
import subprocess
import sys

CELL = "ptat_bias"
BREAK_NET = "fb"
FREQS = "ac dec 40 10 10g"


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_loop(text, cell=CELL, net=BREAK_NET, emitter="vbias"):
    # the transistor whose base is the break net and whose emitter is on the given net
    # is fed from the probe side instead, so the probe sits in series with its base
    inside = False
    hits = 0
    out = []
    for line in joined_lines(text):
        words = line.split()
        low = [w.lower() for w in words]
        if low[:2] == [".subckt", cell]:
            inside = True
        elif low[:1] == [".ends"]:
            if inside:
                out.append(f"vtian {net}_tian {net} dc 0 ac {{tian_v}}")
                out.append(f"itian 0 {net} dc 0 ac {{tian_i}}")
            inside = False
        elif inside and len(low) > 5 and low[0].startswith("x") and "npn13g2" in low:
            if low[2] == net and low[3] == emitter:
                words[2] = f"{net}_tian"
                line = " ".join(words)
                hits += 1
        out.append(line)
    if hits != 1:
        fail(f"expected one transistor from {net} to {emitter} in {cell}, found {hits}")
    return "\n".join(out) + "\n"


def probe_lines(net, out):
    # both sides of the probe and its current, for the two runs of tian's method
    return [f"let va_re = real(v(x1.{net}))",
            f"let va_im = imag(v(x1.{net}))",
            f"let vb_re = real(v(x1.{net}_tian))",
            f"let vb_im = imag(v(x1.{net}_tian))",
            "let i_re = real(i(v.x1.vtian))",
            "let i_im = imag(i(v.x1.vtian))",
            f"wrdata {out} va_re va_im vb_re vb_im i_re i_im"]


def rppd(name, a, b, ohms, width):
    length = (ohms - 70.0 / width) * (width + 0.012) / 260.0
    return f"xr{name} {a} {b} 0 rppd w={width:g}u l={length:.3f}u"


def load_device(name, units, line, emitter_ohms):
    # n unit transistors, bases tied through 160k/n, emitters through r/n
    lines = [rppd(f"b{name}", line, f"b{name}", 160e3 / units, 1),
             rppd(f"e{name}", f"e{name}", "0", emitter_ohms / units, 100 if emitter_ohms / units < 20 else 10)]
    lines += [f"xq{name}_{k} lc b{name} e{name} 0 npn13G2 Nx=1" for k in range(units)]
    return lines


def deck(header, netlist, vdd, tian_v, tian_i, out, options, nodeset, settled):
    # the lna load: 60 core units on vbias, two tails of 8 units on vtail
    loads = []
    for name, units in (("q1", 32), ("q3", 26), ("qm", 2)):
        loads += load_device(name, units, "vbias", 64.0)
    for name in ("ta", "tb"):
        loads += load_device(name, 8, "vtail", 800.0)
    return "\n".join([
        f"* {CELL} loop gain, tian probe at {BREAK_NET}",
        f".include {header}",
        f".include {netlist}",
        f".param tian_v={tian_v} tian_i={tian_i}",
        options,
        nodeset,
        f"vsup vcc 0 {vdd}",
        "vlc lc 0 1.2",
        f"x1 vbias vtail vcc 0 {CELL}",
        *loads,
        ".control",
        "set num_threads=1",
        "op",
        f"if abs(v(vbias) - {settled}) > 5m",
        "  echo loop_not_started",
        "  quit 1",
        "end",
        FREQS,
        *probe_lines(BREAK_NET, out),
        "quit 0",
        ".endc",
        ".end",
        ""])


def settle(header, netlist, vdd, folder):
    # ramp the supply and let the cell start, so that the ac runs linearise the started state
    out = os.path.join(folder, "loop_settle.txt")
    if os.path.exists(out):
        os.remove(out)
    text = deck(header, netlist, vdd, 0, 0, out, ".option interp", "", 0)
    text = text.replace(f"vsup vcc 0 {vdd}", f"vsup vcc 0 pwl(0 0 10u {vdd})")
    body = text[:text.index("op\n")] + f"tran 0.5u 80u 0 20n\nset wr_vecnames\nwrdata {out} all\nquit 0\n.endc\n.end\n"
    path = os.path.join(folder, "loop_settle.sp")
    with open(path, "w") as f:
        f.write(body)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loop_settle.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(out):
        fail("settling transient failed, see loop_settle.log")
    lines = [l for l in open(out).read().splitlines() if l.strip()]
    names, last = lines[0].split(), lines[-1].split()
    if abs(float(last[0]) - 80e-6) > 1e-6:
        fail("settling transient stopped early, see loop_settle.log")
    values = {names[k]: float(last[k]) for k in range(1, len(names), 2)}
    nodes = [n for n in values if n != "time" and all(c.isalnum() or c in "._" for c in n)]
    if "vbias" not in values:
        fail("no vbias in the settling transient")
    return ".nodeset " + " ".join(f"v({n})={values[n]:.6g}" for n in nodes), values["vbias"]


def spiceinit(folder):
    path = folder
    while path != os.path.dirname(path):
        own = os.path.join(path, "spice", ".spiceinit")
        if os.path.isfile(own):
            return open(own).read()
        path = os.path.dirname(path)
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    if not os.path.isdir(osdi):
        fail("no .spiceinit and no kit osdi folder")
    return "set num_threads=1\n" + "".join(f"osdi {os.path.join(osdi, n)}\n" for n in sorted(os.listdir(osdi)) if n.endswith(".osdi"))


def read(path):
    rows = []
    for line in open(path):
        values = line.split()
        if values and not values[0][0].isalpha():
            rows.append([float(v) for v in values])
    if not rows:
        fail(f"{path} is empty")
    freq = [r[0] for r in rows]
    cols = [[complex(r[2 * k + 1], r[2 * k + 3]) for r in rows] for k in (0, 2, 4)]
    return freq, cols


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.path.join(folder, "loop_cells.spice")
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        text = f.read()
    with open(netlist, "w") as f:
        f.write(split_loop(text))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit(folder))

    nodeset, settled = settle(header, netlist, vdd, folder)

    # the plain newton start can fail on this many-state cell; gmin stepping or klu then finds the started point
    runs = {}
    for options in ("", ".option noopiter", ".option klu"):
        runs = {}
        for name, tv, ti in (("voltage", 1, 0), ("current", 0, 1)):
            out = os.path.join(folder, f"loop_{name}.txt")
            result = probe_run(folder, f"loop_{name}", deck(header, netlist, vdd, tv, ti, out, options, nodeset, settled),
                               out, ("operating point could not", "loop_not_started"))
            if result is None:
                break
            runs[name] = result
        if len(runs) == 2:
            break
    if len(runs) != 2:
        fail("no started operating point, see loop_voltage.log")
    print_margin(runs)


def probe_run(folder, stem, text, out, retry_on=()):
    # one ac run of tian's method; None when the log asks for another start
    if os.path.exists(out):
        os.remove(out)
    path = os.path.join(folder, f"{stem}.sp")
    with open(path, "w") as f:
        f.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{stem}.log"), "w") as f:
        f.write(log)
    if any(marker in log for marker in retry_on):
        return None
    if run.returncode != 0 or not os.path.exists(out):
        fail(f"{stem} run failed, see {stem}.log")
    if re.search(r"^\s*error", log, re.I | re.M):
        fail(f"{stem} run reported an error, see {stem}.log")
    return read(out)


def print_margin(runs):
    freq, (va1, vb1, _) = runs["voltage"]
    freq2, (_, _, i2) = runs["current"]
    if freq != freq2:
        fail("the two runs have different frequencies")
    print(f"pm_deg = {phase_margin(freq, va1, vb1, i2):.2f}")


def phase_margin(freq, va1, vb1, i2):
    # tian: tv is the return ratio of the voltage run and ti that of the current run,
    # with vtian from the driver side to the receiving base and itian into the driver side
    gain = []
    for a, b, i in zip(va1, vb1, i2):
        tv = -a / b
        ti = (1 + i) / (-i)
        gain.append((tv * ti - 1) / (tv + ti + 2))

    if abs(gain[0]) <= 1 or gain[0].real <= 0:
        fail(f"loop gain at {freq[0]:g} Hz is {gain[0]:.3g}, not a negative feedback above one")
    if abs(gain[-1]) >= 1:
        fail(f"loop gain is still {abs(gain[-1]):.3g} at {freq[-1]:g} Hz")
    phase = [cmath.phase(gain[0])]
    for g in gain[1:]:
        step = cmath.phase(g) - phase[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase.append(phase[-1] + step)

    # the worst margin over every unity-gain crossing
    margins = []
    for k in range(1, len(gain)):
        lo, hi = abs(gain[k - 1]), abs(gain[k])
        if (lo - 1) * (hi - 1) < 0 or hi == 1:
            share = math.log(lo) / (math.log(lo) - math.log(hi))
            cross = phase[k - 1] + share * (phase[k] - phase[k - 1])
            margins.append(180.0 + math.degrees(cross))
    if not margins:
        fail("no unity-gain crossover")
    return min(margins)


if __name__ == "__main__":
    main()
