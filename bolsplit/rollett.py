import os
import sys

import numpy as np
import skrf

from bolsplit.spice import read_wrdata

BAND = (0.1e9, 20e9)


def read_sparam(path):
    table = read_wrdata(path, 27)
    frequency = table[:, 0]
    if np.abs(table[:, 0::3] - frequency[:, None]).max() > 1e-9 * frequency.max():
        raise ValueError(f"{path}: the frequency columns disagree")
    if (np.diff(frequency) <= 0).any():
        raise ValueError(f"{path}: frequencies are not increasing")
    s = (table[:, 1::3] + 1j * table[:, 2::3]).reshape(-1, 3, 3)
    return skrf.Network(f=frequency, f_unit="Hz", s=s, z0=50)


def mixed_mode(network, inp=0, outp=1, outn=2):
    # se2gmm takes the pair on the first ports, so outp, outn, input become differential, common, input
    modes = network.renumbered([outp, outn, inp], [0, 1, 2])
    modes.se2gmm(p=1)
    return modes.subnetwork([2, 0])


def stability(network, inp=0, outp=1, outn=2):
    frequency = network.f
    low, high = BAND
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    two_port = mixed_mode(network, inp, outp, outn)
    k = two_port.stability
    delta = np.abs(np.linalg.det(two_port.s))
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return k[band].min(), delta[band].max()


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    k, delta = stability(read_sparam(os.path.join(folder, "sparam.txt")))
    print(f"k_min = {k:.6g}")
    print(f"delta_max = {delta:.6g}")


if __name__ == "__main__":
    main()
