import argparse
import os

import numpy as np

from bolsplit.spice import parse_number, read_wrdata

FINAL_DELAY = 50e-6
BAND = 0.02


def read_startup(path):
    table = read_wrdata(path, 2)
    time, current = table[:, 0], table[:, 1]
    if (np.diff(time) < 0).any():
        raise ValueError(f"{path}: time runs backwards")
    return time, current


def settle(time, current, tramp):
    final_time = tramp + FINAL_DELAY
    if time[0] > tramp or time[-1] < final_time * (1 - 1e-9):
        raise ValueError(f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, not {tramp:.4g} to {final_time:.4g} s")
    final = np.interp(final_time, time, current)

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


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.startup")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--tramp", default=os.environ.get("SIGNOFF_TRAMP"), help="supply ramp time, SPICE units")
    arguments = parser.parse_args()
    if arguments.folder is None or arguments.tramp is None:
        parser.error("needs a folder (or SIGNOFF_DIR) and a ramp time (--tramp or SIGNOFF_TRAMP)")

    time, current = read_startup(os.path.join(arguments.folder, "startup.txt"))
    delay, icc = settle(time, current, parse_number(arguments.tramp))
    print(f"settle_us = {delay * 1e6:.6g}")
    print(f"icc_ma = {icc * 1e3:.6g}")


if __name__ == "__main__":
    main()
