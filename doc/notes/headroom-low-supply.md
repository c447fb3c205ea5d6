# Headroom at 2.25 V

At slow_hot (2.25 V, 85 C) the stacked collector-base junctions sat forward biased at idle: VCB was -0.056 V on Q1 and Q3, -0.090 V on Q2, Q4 and the balance dummies and -0.133 V on the buffer tails. RL and RCM took 0.69 V there, while the VCE row at 2.75 V still had 0.14 V of margin (1.36 V at slow).

The collector drop is PTAT, so it is largest at 85 C and smallest at -40 C, where the 2.75 V end of the VCE row binds. RCM was lowered from 35 to 20 ohm, which gives back 0.13 V at slow_hot and costs 0.10 V of VCE at 2.75 V and -40 C. The buffer's dropping resistor was lowered from 255 to 197 ohm by the same drop, so the followers keep their own VCB. The mirror's copy of the RE drop (xre2r) was raised from 1.23 to 1.63 kohm, which moves node B up by 50 mV and splits what is left evenly between Q1 and Q2.

VCB at idle and the highest VCE at 2.75 V, from the dc bench on the schematic (`signoff sim signoff/bolsplit.toml dc --corner slow_hot,slow,fast_cold --samples 0 --schematic`, VCB read from the run's dc.raw and listing):

| Device | VCB at slow_hot, before (V) | VCB at slow_hot, after (V) | VCE at 2.75 V, after (V) |
|---|---|---|---|
| Q1, Q3 | -0.056 | -0.016 | 0.94 |
| Q2, Q4, balance dummies | -0.090 | +0.007 | 1.36 |
| buffer tails | -0.133 | +0.003 | 1.43 (fast_cold) |
| followers | +0.075 | +0.079 | 0.94 |

The buffer tails now bind the VCE row, at 1.43 V at fast_cold and 2.75 V, so no more headroom can be taken from the collector drop. The mirror's shunt current at slow_hot fell from 86 to 49 uA with node B higher, and the mirror loop's margin rose from 94 to 139 deg there. The outputs' common mode rose by 0.12 V at typ, to 1.19 V.

The dc bench prints the lowest VCB of any npn13G2 as vcb_min_v. It reads about -0.24 V at every corner, from the side-a units of ptat_bias, whose collectors sit one VBE below their cascode's base by design. The input compression point at both corners is in the note on compression at low supply.
