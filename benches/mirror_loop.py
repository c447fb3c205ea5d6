import os
import subprocess

from loop import fail, phase_margin, probe_lines, read, spiceinit, split_loop

CELL = "cascode_mirror"
BREAK_NET = "c1r"
FREQS = "ac dec 40 10 10g"


def deck(header, netlist, vdd, tian_v, tian_i, out):
    return "\n".join([
        f"* {CELL} loop gain, tian probe at {BREAK_NET}",
        f".include {header}",
        f".include {netlist}",
        f".param tian_v={tian_v} tian_i={tian_i}",
        f"vsup vcc 0 {vdd}",
        "* vbias for a core unit at 125 uA at 27 C, ptat, from an ideal follower",
        "bptat vcc rep i=125u*(temper+273.15)/300.15",
        "xqrep rep brep erep 0 npn13G2 Nx=1",
        "xrerep erep 0 0 rppd w=4u l=0.72u",
        "xrbrep vbias brep 0 rppd w=0.5u l=311.3u",
        "ebias vbias 0 rep 0 1",
        f"x1 vbias vcasc vcc 0 {CELL}",
        "* node b: r_b and the base currents of q2 and q4",
        "xrb vcasc b 0 rppd w=0.5u l=19.19u",
        "ib b 0 dc 10u",
        ".control",
        "set num_threads=1",
        "op",
        FREQS,
        *probe_lines(BREAK_NET, out),
        "quit 0",
        ".endc",
        ".end",
        ""])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.path.join(folder, "mirror_cells.spice")
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        text = f.read()
    with open(netlist, "w") as f:
        # the shunt regulator takes its base from the replica's q1 collector
        f.write(split_loop(text, CELL, BREAK_NET, "gnd"))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(spiceinit(folder))

    runs = {}
    for name, tian_v, tian_i in (("voltage", 1, 0), ("current", 0, 1)):
        out = os.path.join(folder, f"mirror_{name}.txt")
        if os.path.exists(out):
            os.remove(out)
        path = os.path.join(folder, f"mirror_{name}.sp")
        with open(path, "w") as f:
            f.write(deck(header, netlist, vdd, tian_v, tian_i, out))
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, f"mirror_{name}.log"), "w") as f:
            f.write(run.stdout + run.stderr)
        if run.returncode != 0 or not os.path.exists(out):
            fail(f"{name} run failed, see mirror_{name}.log")
        runs[name] = read(out)

    freq, (va1, vb1, _) = runs["voltage"]
    freq2, (_, _, i2) = runs["current"]
    if freq != freq2:
        fail("the two runs have different frequencies")
    print(f"pm_deg = {phase_margin(freq, va1, vb1, i2):.2f}")


if __name__ == "__main__":
    main()
