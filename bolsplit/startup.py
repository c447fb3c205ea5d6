import argparse
import os
import re
from pathlib import Path

import numpy as np

from bolsplit.spice import parse_number, read_wrdata

FINAL_DELAY = 50e-6
BAND = 0.02
RAMP_LINE = re.compile(r"ramp_end = (\S+)")


def read_startup(path):
    table = read_wrdata(path, 2)
    time, current = table[:, 0], table[:, 1]
    if (np.diff(time) < 0).any():
        raise ValueError(f"{path}: time runs backwards")
    return time, current


def read_ramp(path):
    # the deck prints the end of its own supply ramp
    found = RAMP_LINE.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one ramp_end line, found {len(found)}")
    return parse_number(found[0])


def final_current(time, current, tramp):
    final_time = tramp + FINAL_DELAY
    if time[0] > tramp or time[-1] < final_time * (1 - 1e-9):
        raise ValueError(f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, not {tramp:.4g} to {final_time:.4g} s")
    final = np.interp(final_time, time, current)
    if final <= 0:
        raise ValueError(f"supply current {final:.4g} A at {final_time:.4g} s, not a positive final value")
    return final_time, final


def settle(time, current, tramp):
    _, final = final_current(time, current, tramp)

    # from the end of the ramp on
    after = time > tramp
    times = np.concatenate([[tramp], time[after]])
    currents = np.concatenate([[np.interp(tramp, time, current)], current[after]])

    excess = np.abs(currents - final) - BAND * abs(final)
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        instant = tramp
    elif outside[-1] == len(times) - 1:
        instant = times[-1]
    else:
        last = outside[-1]
        fraction = excess[last] / (excess[last] - excess[last + 1])
        instant = times[last] + fraction * (times[last + 1] - times[last])
    return instant - tramp, np.interp(instant, times, currents)


def overshoot(time, current, tramp):
    # the highest supply current from the start of the ramp to the instant of the final value
    final_time, final = final_current(time, current, tramp)
    return max(current[time <= final_time].max(), final) / final


def ramp_time(arguments, folder):
    given = arguments.tramp if arguments.tramp is not None else os.environ.get("SIGNOFF_TRAMP")
    record = Path(folder, "ramp.txt")
    recorded = read_ramp(record) if record.exists() else None
    if given is None:
        return recorded
    tramp = parse_number(given)
    if recorded is not None and abs(recorded - tramp) > 1e-6 * tramp:
        raise ValueError(f"ramp time {given} disagrees with {recorded:.6g} s in {record}")
    return tramp


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.startup")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tramp", help="supply ramp time, SPICE units (default SIGNOFF_TRAMP, else the deck's ramp.txt)")
    arguments = parser.parse_args()
    if arguments.folder is None:
        parser.error("needs a folder (or SIGNOFF_DIR)")
    tramp = ramp_time(arguments, arguments.folder)
    if tramp is None:
        parser.error("needs a ramp time (--tramp, SIGNOFF_TRAMP or ramp.txt from the deck)")

    time, current = read_startup(os.path.join(arguments.folder, "startup.txt"))
    delay, icc = settle(time, current, tramp)
    peak = overshoot(time, current, tramp)
    print(f"settle_us = {delay * 1e6:.6g}")
    print(f"icc_ma = {icc * 1e3:.6g}")
    print(f"overshoot = {peak:.6g}")


if __name__ == "__main__":
    main()
