import argparse
import os
from pathlib import Path

import numpy as np

from bolsplit.dcop import node_trace, transistors
from bolsplit.raw import read_raw
from bolsplit.startup import FINAL_DELAY, ramp_time

SHOWN = 5


def peak_collector_emitter(found, plot, tramp):
    # highest vce of each device from the start of the ramp to FINAL_DELAY after its end
    if "time" not in plot:
        raise ValueError("the raw file has no time vector")
    time = plot["time"]
    stop = tramp + FINAL_DELAY
    if (np.diff(time) < 0).any():
        raise ValueError("time runs backwards in the raw file")
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    window = time <= stop * (1 + 1e-9)
    peaks = {}
    for name, (collector, _, emitter) in found.items():
        voltage = (node_trace(plot, collector) - node_trace(plot, emitter))[window]
        index = int(np.argmax(voltage))
        peaks[name] = (voltage[index], time[window][index])
    return peaks


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.ramp",
                                     description="highest collector-emitter voltage of any npn13G2 from the start of a supply ramp to 50 us after its end")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tramp", help="supply ramp time, SPICE units (default SIGNOFF_TRAMP, else the deck's ramp.txt)")
    arguments = parser.parse_args()
    if not arguments.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(arguments.folder)
    tramp = ramp_time(arguments, folder)
    if tramp is None:
        parser.error("needs a ramp time (--tramp, SIGNOFF_TRAMP or ramp.txt from the deck)")

    found = transistors(folder / "listing.txt")
    peaks = peak_collector_emitter(found, read_raw(folder / "ramp.raw"), tramp)
    ranked = sorted(peaks, key=lambda name: peaks[name][0], reverse=True)
    for name in ranked[:SHOWN]:
        voltage, instant = peaks[name]
        print(f"# {name} {voltage:.4f} V at {instant * 1e6:.4g} us")
    print(f"# highest vce in {ranked[0]} of {len(peaks)} devices")
    print(f"vce_max_v = {peaks[ranked[0]][0]:.6g}")


if __name__ == "__main__":
    main()
