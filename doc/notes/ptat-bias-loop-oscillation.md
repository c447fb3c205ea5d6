# ptat_bias loop oscillated in its first cut

The first cut of `ptat_bias` used a differential second stage, with the Miller capacitor on one comparator output only. The cell oscillated near 20 MHz, and every transient stopped with "timestep too small" a few microseconds after the supply ramp.

The loop gain from Tian's probe showed the cause. The uncompensated comparator output drove `xq5r`, which steered `xq5` through their common emitter, so a path with about 30 dB of gain bypassed the Miller capacitor. The emitter follower into the vbias capacitor added a resonance on top.

The second stage was made single-ended. The base of `xq5r` now sits on `nr`, a replica of the balanced comparator output made from a half-tail unit on the replica line, and the Miller capacitor on `n3` carries a 500 ohm nulling resistor. The vbias capacitor was set to 3 pF. The phase margin is now 59 to 129 degrees over the five corners.

The compensation was changed again for the supply ramps (5 pF Miller, 20 pF from fb to ground), see the note on ramp overshoot.
