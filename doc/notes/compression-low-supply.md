# Compression at low supply

At 2.25 V and 85 C the collector-base junctions of Q1, Q3, Q2 and Q4 idle within 0.04 V of zero bias, and no row measured what that does to compression. The input 1 dB compression point was therefore run at slow_hot and at typ with `make compression CORNER=typ JOBS=1` and `make compression CORNER=slow_hot JOBS=1`, both on the same extracted layout, which passed `signoff run signoff/bolsplit_drawn.toml --only drc,lvs`. The record is `doc/compression.md`.

| Corner | Gain at -40 dBm (dB) | Input 1 dB point (dBm) | CPU of the run (min) |
|---|---|---|---|
| typ | 22.16 | -15.91 | 70.8 |
| slow_hot | 21.75 | -15.23 | 72.7 |

The low-supply corner compresses 0.7 dB later than typ, although its junctions swing further into forward bias. The lowest collector-base voltages over the cycle at the 1 dB point, interpolated between the recorded levels, are:

| Corner | Q1 | Q3 | Q2 | Q4 | Followers |
|---|---|---|---|---|---|
| typ | -0.34 V | +0.05 V | 0.00 V | -0.26 V | -0.16, -0.20 V |
| slow_hot | -0.44 V | -0.05 V | -0.16 V | -0.45 V | -0.19, -0.22 V |

The forward swing is not what compresses the amplifier. A copy of the bench that also saves the inner nodes (not committed) was run through `signoff sim` at slow_hot with `--samples 0 --at ptone=-40,-16 --at vdd=2.25,2.5`. With 0.25 V more supply, Q2 and Q4 gain about 0.2 V of collector-base bias and Q1 0.05 V, and the compression at -16 dBm moves only from 0.77 to 0.75 dB. The same runs split the 0.77 dB at 2.25 V by stage:

| Stage | Compression at -16 dBm (dB) |
|---|---|
| source to the collector of Q1 (c1) | 0.36 |
| c1 to colp - coln, the conversion through Q2 and Q4 | 0.27 |
| colp - coln to outp - outn, the followers | 0.14 |

The base-emitter drive of Q1 rises by 0.54 dB over the same step while its collector signal falls, so the transconductance of Q1 sets the largest share. In the conversion the coln side, through Q4, compresses 0.80 dB against 0.47 dB on colp.

Little headroom is left at idle, but it is not yet spent. The low supply costs 0.04 dB of small-signal gain and 0.02 dB of compression at -16 dBm, where Q1 and Q4 already swing 0.40 and 0.43 V into forward collector-base bias.
