import argparse
import math
import os
import sys

from bolsplit.raw import read_raw
from bolsplit.spectrum import amplitude, last_window
from bolsplit.spice import parse_number

FREQUENCY = 2.44e9
TONE_DBM = -40
# 122 whole cycles of the tone
WINDOW = 50e-9
# well under the tone's output, so an oscillation on any pin stands out
QUIET_LIMIT = 1e-3
PINS = ("v(outp)", "v(outn)", "v(vcc)")
GROUND = "v(gnd)"


def emf_amplitude(dbm):
    return 2 * math.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def gain_db(plot):
    time = plot["time"]
    window = last_window(time, WINDOW)
    differential = (plot["v(outp)"] - plot[GROUND]) - (plot["v(outn)"] - plot[GROUND])
    output = amplitude(time[window], differential[window], FREQUENCY)
    emf = amplitude(time[window], plot["v(emf)"][window], FREQUENCY)
    if abs(emf / emf_amplitude(TONE_DBM) - 1) > 0.01:
        raise ValueError(f"the source EMF is {emf * 1e3:.4g} mV, not the {emf_amplitude(TONE_DBM) * 1e3:.4g} mV of {TONE_DBM} dBm")
    return 20 * math.log10(output / (emf / 2))


def quiet_swings(plot, start, end):
    time = plot["time"]
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"the quiet interval {start:.4g} to {end:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time >= start) & (time <= end)
    swings = {}
    for pin in PINS:
        voltage = plot[pin][inside] - plot[GROUND][inside]
        swings[pin] = voltage.max() - voltage.min()
    return swings


def main():
    parser = argparse.ArgumentParser(prog="python3 -m bolsplit.tone")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--quiet", nargs=2, required=True, metavar=("START", "END"), help="quiet interval, SPICE units")
    arguments = parser.parse_args()
    if arguments.folder is None:
        parser.error("needs a folder or SIGNOFF_DIR")

    plot = read_raw(os.path.join(arguments.folder, "tran.raw"))
    start, end = (parse_number(text) for text in arguments.quiet)
    if plot["time"][last_window(plot["time"], WINDOW)][0] < end:
        raise ValueError("the tone window starts inside the quiet interval")
    swings = quiet_swings(plot, start, end)
    loud = {pin: swing for pin, swing in swings.items() if swing > QUIET_LIMIT}
    if loud:
        for pin, swing in swings.items():
            print(f"{pin} - {GROUND}: {swing * 1e3:.4g} mV peak to peak from {start:.4g} to {end:.4g} s", file=sys.stderr)
        print(f"over the {QUIET_LIMIT * 1e3:g} mV quiet limit: {', '.join(loud)}", file=sys.stderr)
        return 1
    print(f"quiet_pp_mv = {max(swings.values()) * 1e3:.6g}")
    print(f"gain_db = {gain_db(plot):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
