import argparse
import math

from bolsplit.raw import read_raw
from bolsplit.spectrum import amplitude, last_window, uniform_step

F1, F2 = 2.432e9, 2.448e9
BEAT = 62.5e-9


def levels(time, output):
    # as many whole 16 MHz periods as the run holds, ending at its last point
    periods = math.floor((time[-1] - time[0] + uniform_step(time)) / BEAT * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"the run holds {time[-1] - time[0]:.4g} s, under one {BEAT:.4g} s period")
    window = last_window(time, periods * BEAT)
    return {frequency: amplitude(time[window], output[window], frequency) for frequency in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}


def intercepts(time, output, pin_dbm):
    tone = levels(time, output)
    lower = pin_dbm + 10 * math.log10(tone[F1] / tone[2 * F1 - F2])
    upper = pin_dbm + 10 * math.log10(tone[F2] / tone[2 * F2 - F1])
    return lower, upper


def iip3_dbm(time, output, pin_dbm):
    return min(intercepts(time, output, pin_dbm))


def worst_corner(iip3_by_corner):
    if not iip3_by_corner:
        raise ValueError("no corners")
    if any(math.isnan(value) for value in iip3_by_corner.values()):
        raise ValueError("an IIP3 that is not a number")
    return min(iip3_by_corner.items(), key=lambda item: item[1])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.twotone")
    parser.add_argument("raw")
    parser.add_argument("--pin", type=float, required=True, help="available power of each tone, dBm")
    arguments = parser.parse_args()

    plot = read_raw(arguments.raw)
    time, output = plot["time"], plot["v(outp)"] - plot["v(outn)"]
    tone = levels(time, output)
    lower, upper = intercepts(time, output, arguments.pin)
    for frequency, level in tone.items():
        print(f"* {frequency / 1e9:.3f} GHz: {20 * math.log10(level):.2f} dBV")
    print(f"* lower side {lower:.2f} dBm, upper side {upper:.2f} dBm")
    print(f"iip3_dbm = {min(lower, upper):.6g}")


if __name__ == "__main__":
    main()
