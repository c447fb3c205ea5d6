# Balance lost at the crossing of hbt against the passives

At the crossing of hbt at wcs against res and cap at bcs (2.25 V, 85 C) the nominal imbalance was 0.49 dB, against 0.03 dB at typical. Its 30 mismatch samples, run once, read up to 1.008 dB (sample 11).

Node B follows the Q4 side, because E4 is held by C0 while Q2's foot is Q1's collector. Every capacitance from node B to an AC ground therefore adds to C4's side. Most of it is the collector-base capacitance of Q2 and Q4 (about 19 fF each at Nx=10), which grows at wcs and as the collector-base junction comes forward at 2.25 V and 85 C. The correction was a 14 fF MIM from colp to node B, which moves with the cap corner instead. With C2 equal to C4 and no correction the imbalance is about 2 dB, so a correction of the wrong kind leaves a large residual at a crossing.

The correction is now four npn13G2 dummies of Nx=7, collector on colp and base and emitter on node B. Their collector-base junction is of the same kind and at the same bias as the error it cancels, and the ratio needed rests on RL/(RE + re), which tracks the sheet resistance. Three dummies of Nx=10 overcorrected by 0.10 dB and three of Nx=9 undercorrected by 0.05 dB at typical, so 28 fingers were taken. A scratch copy of the ac bench on the schematic read 0.005 dB at typ, 0.01 dB at fast, 0.08 dB at skew_hot and 0.02 dB at the opposite crossing. Over 30 mismatch samples the worst was 0.35 dB at typ and 0.42 dB at skew_hot (`signoff sim` with `--samples 30`).

The skew_hot crossing is a corner of the project's configuration, and its rows imbalance_skew and phase_skew hold the 30 samples there.
