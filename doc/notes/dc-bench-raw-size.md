# dc bench filling the disk

The dc bench wrote its whole 40 us supply ramp, with every node and device current of the IP extracted whole, into a raw file of 161 MB a run. A run of `.ci/run` runs this bench at every corner, at 2.75 V beside each, and with 30 mismatch samples, and one run stopped with "No space left on device" after its build folder had reached 14 GB, on a disk that scratch runs had already filled.

The operating point and the measures read only the last microsecond, so the transient now keeps only that (`tran 10n 40u 39u 10n`). The simulation itself is unchanged, and `signoff sim signoff/bolsplit.toml dc --corner typ --samples 0` read the same figures to the last printed digit, from a raw file of 7.7 MB.
