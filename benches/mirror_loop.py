import os

from loop import FREQS, print_margin, probe_lines, probe_run, spiceinit, split_loop

CELL = "cascode_mirror"
BREAK_NET = "c1r"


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
        runs[name] = probe_run(folder, f"mirror_{name}", deck(header, netlist, vdd, tian_v, tian_i, out), out)
    print_margin(runs)


if __name__ == "__main__":
    main()
