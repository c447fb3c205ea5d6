# Two-tone at typ and the sparse solver

The first `make twotone` at the five corners finished slow, slow_hot, fast and fast_cold in about 10 minutes a run, while both runs at typ were stopped by the bench's limit of 60 minutes with no figure. A cut of the same deck to 2 ns, run by hand with `rusage all` at typ and at slow, took the same 808 time points and 1615 iterations at both corners, but 63.8 s at typ against 4.3 s at slow. Nearly all of it was the factorisation (48.5 s against 1.2 s), so the pivot order that the sparse solver chose at typ filled the matrix far more than at slow.

With `.option klu` the same cut took 3.6 s at typ and 2.6 s at slow, and every corner found its operating point. The two-tone deck now sets klu. The rerun at the five corners (`doc/twotone.md`) read the same tones, products and intercepts as the sparse runs at the four corners that had finished, to the 0.01 dB that the record prints.

The model bench uses klu for its ac runs for the same reason, with a fall-back to the sparse solver where klu finds no operating point, and the sparse solver for its noise runs, which klu does not support.
