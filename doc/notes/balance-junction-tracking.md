# Balance correction as built

Node B follows the Q4 side, because E4 is held by C0 while Q2's foot is Q1's collector. Every capacitance from node B to an AC ground therefore adds to C4's side, and most of it is the collector-base capacitance of Q2 and Q4, which grows at hbt wcs and as the junction comes forward at 2.25 V and 85 C. The fixed collector-base capacitor on Q2 that cancels it is a set of npn13G2 dummies, collector on colp and base and emitter on node B, so the correction is a junction of the same kind and bias as the error and tracks the hbt corner and the collector voltage with it.

On the first drawn core the correction leaned on wiring: colp reached node B through 5.2 fF of routing that coln had no counterpart of. In the IP as built the dummies' collector rails are joined on Metal1 clear of their emitter strips, so colp reaches node B only through the dummies' own junctions and the rails inside the PCell (6.5 fF of extracted wiring, which scales with the dummies). An equal set of dummies sits on coln with every terminal on coln, so both outputs carry the same collector-substrate junction, and a Metal2 trim on colp gives it the wiring to gnd that the coln dummies' emitter strips give coln. The extracted core has 30.1 fF on colp and 30.2 fF on coln.

A MIM from colp to node B was tried in place of the dummies, on the schematic with the headroom of the IP as built (`signoff sim` of a scratch copy of the ac bench printing the signed imbalance, six corners). It follows the cap corner rather than the junction, so its spread over the corners grew with its size:

| Correction | typ | slow | slow_hot | fast | fast_cold | skew_hot |
|---|---|---|---|---|---|---|
| MIM 30 fF (dB) | +0.30 | +0.33 | +0.35 | +0.26 | +0.26 | +0.67 |
| MIM 50 fF (dB) | -0.31 | -0.27 | -0.26 | -0.36 | -0.35 | +0.09 |
| 20 dummy fingers (dB) | +0.12 | +0.16 | +0.13 | +0.07 | +0.10 | +0.23 |

The dummies were kept, and their number was set on the IP extracted whole (the same scratch bench on `bolsplit` extracted, with the coln dummies and the trim in place):

| Dummy fingers a side | typ | slow | slow_hot | fast | fast_cold | skew_hot |
|---|---|---|---|---|---|---|
| 24 (3 of Nx=8) (dB) | +0.31 | +0.32 | +0.27 | +0.31 | +0.36 | +0.43 |
| 30 (3 of Nx=10) (dB) | +0.04 | +0.06 | 0.00 | +0.04 | +0.10 | +0.15 |
| 32 (4 of Nx=8) (dB) | -0.04 | -0.02 | -0.09 | -0.05 | +0.02 | +0.06 |

Four Nx=8 dummies a side hold every corner within 0.09 dB. Over 30 mismatch samples at typ and skew_hot the worst read 0.39 dB (sample 14 at skew_hot) in the same scratch run, where mismatch of Q1 against Q3 sets the spread rather than the correction. The rows imbalance, imbalance_mismatch and imbalance_skew hold the figures of the IP as committed (README, results).
