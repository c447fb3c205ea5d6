import argparse
import math

import numpy as np

from bolsplit.raw import read_raw
from bolsplit.spectrum import amplitude, last_window
from bolsplit.tone import emf_amplitude

FREQUENCY = 2.44e9
# 122 whole cycles of the tone
WINDOW = 50e-9
COMPRESSION_DB = 1.0
# the two lowest levels must agree this closely to stand for the small-signal gain
FLAT_DB = 0.2


def gain_db(plot, pin_dbm):
    time = plot["time"]
    window = last_window(time, WINDOW)
    output = amplitude(time[window], plot["v(outp)"][window] - plot["v(outn)"][window], FREQUENCY)
    emf = amplitude(time[window], plot["v(emf)"][window], FREQUENCY)
    if abs(emf / emf_amplitude(pin_dbm) - 1) > 0.01:
        raise ValueError(f"the source EMF is {emf * 1e3:.4g} mV, not the {emf_amplitude(pin_dbm) * 1e3:.4g} mV of {pin_dbm:g} dBm")
    return 20 * math.log10(output / (emf / 2))


def compression_point(gains_by_level, flat_db=FLAT_DB):
    levels = sorted(gains_by_level)
    gains = np.array([gains_by_level[level] for level in levels], dtype=float)
    if len(levels) < 3:
        raise ValueError(f"{len(levels)} levels, at least 3 are needed")
    if not np.isfinite(gains).all() or not np.isfinite(levels).all():
        raise ValueError("a level or gain that is not a number")
    small = gains[0]
    if abs(gains[1] - small) > flat_db:
        raise ValueError(f"the gain is not flat at the lowest levels: {small:.3f} dB at {levels[0]:g} dBm, "
                         f"{gains[1]:.3f} dB at {levels[1]:g} dBm")
    target = small - COMPRESSION_DB
    below = np.flatnonzero(gains <= target)
    if len(below) == 0:
        raise ValueError(f"the gain falls at most {small - gains.min():.3f} dB up to {levels[-1]:g} dBm, "
                         f"short of {COMPRESSION_DB:g} dB of compression")
    upper = below[0]
    lower = upper - 1
    fraction = (gains[lower] - target) / (gains[lower] - gains[upper])
    return levels[lower] + fraction * (levels[upper] - levels[lower])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.compression")
    parser.add_argument("raw")
    parser.add_argument("--pin", type=float, required=True, help="available power of the tone, dBm")
    arguments = parser.parse_args()

    plot = read_raw(arguments.raw)
    gain = gain_db(plot, arguments.pin)
    time = plot["time"]
    window = last_window(time, WINDOW)
    output = amplitude(time[window], plot["v(outp)"][window] - plot["v(outn)"][window], FREQUENCY)
    print(f"* fundamental {20 * math.log10(output):.2f} dBV differential at {arguments.pin:g} dBm")
    print(f"gain_db = {gain:.6g}")


if __name__ == "__main__":
    main()
