import numpy as np


def uniform_step(time):
    steps = np.diff(time)
    if len(steps) < 1 or steps[0] <= 0 or np.abs(steps - steps[0]).max() > 1e-6 * steps[0]:
        raise ValueError("time points are not uniformly spaced (linearize the plot)")
    return steps[0]


def last_window(time, length):
    # the window must hold whole samples, so the step has to divide its length
    step = uniform_step(time)
    samples = round(length / step)
    if abs(samples * step - length) > 1e-6 * step:
        raise ValueError(f"a {step:.4g} s step does not divide a {length:.4g} s window")
    if samples > len(time):
        raise ValueError(f"the run holds {time[-1] - time[0]:.4g} s, shorter than the {length:.4g} s window")
    return slice(len(time) - samples, len(time))


def amplitude(time, signal, frequency):
    return abs(2 * np.mean(signal * np.exp(-2j * np.pi * frequency * time)))
