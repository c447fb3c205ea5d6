# ptat_bias stuck below its operating point at the slow corner

Twice the cell settled far below its operating point at 2.25 V and -40 C. In both states the replica line is low, the comparator tail is off and both comparator outputs sit near the supply, so the second-stage emitters follow them up. `xq5` saturates and holds `fb` at about 1.42 V, which leaves vbias near 0.70 V, too low at -40 C to turn the replica units on.

In the first case (0.4 uA a core unit after a 10 us ramp) `xq5r` had a 95 kohm collector resistor and saturated as well, and the two-diode start-up could not pull `n3` down against it. The second stage was made single-ended with a diode-connected collector load on `xq5r`.

In the second case (0.05 uA after a 1 ms ramp) the start-up sensed the replica current through a resistor from `fb`. With the follower starved, `xqst` carried no more current than the follower and could not pull `n3` down. The final start-up uses a stack of two diodes of four units each, fed from the supply through 625 kohm, so each unit runs at about 0.35 uA. `xqst` then conducts several microamperes while vbias is low. Its current goes as the square of the stack current over the core-unit current, so it leaks under a nanoampere into `n3` once the cell runs.

The stronger shunt stage of the ramp fix (33 kohm tail) held the off state longer, and the cell alone then started only at 2.09 V at slow, 0.16 V below the specified supply. The stack is now fed through 200 kohm (about 1.5 uA a unit at 2.5 V) and xrp is 65 kohm, and the cell starts from 1.77 V at slow and from 1.67 to 1.73 V at the other corners (DC sweeps of the supply upwards, cell alone). The higher stack voltage moves the core-unit current at 2.75 V by under 0.1 uA.
