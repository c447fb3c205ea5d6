# Layout of lna_core

`layout/lna_core.py`, run by `make layout`, draws lna_core with the kit's PCells and writes `build/layout/lna_core.gds` and `doc/lna_core_layout.png`. The core is 312.0 by 200.9 um.

The 32 Q1 units, the 32 Q3 units and the mirror's replica unit share one array of five rows of 13, in a checkerboard, so Q1 and Q3 have the same density and the same centroid, with the replica at the centre. Every row is closed by a dummy unit at each end. Each unit has its emitter resistor below it, and the rows run their collector, base and resistor rails on Metal3 to spines on Metal4 at both sides of the array. The substrate is contacted on every side of every unit ring. The cascode stage lies above the array in one row: Q2, the four balance dummies and Q4, with Q4, RE4 and C4 drawn as the mirror images of Q2, RE2 and C2. Node b (the bases of Q2, Q4 and the dummies, the top plates of C2 and C4 and the feed resistor) lies on the axis. The collector routes to the load resistors carry the colp and coln labels and are mirror images, so they have the same length. C0 lies right of the array and the input DC block left of it, each as four 2.5 pF units in parallel. C1 lies left of the spines above the input snubber, with its bottom plate on the emitter spine through 10 um of Metal5. CB3 lies right of the spines above C0. Its top plate is reached from the b3 spine on TopMetal1, and its bottom plate lies on the right gnd spine through a Metal5 plate 20 um wide and a Via4 array. The 3 pF capacitor on vl is placed beside CB3, over the outer C0 units. The mirror lies below the array, except its feed resistor, which sits by the vcc rail. CBR, the 0.3 pF across the folded base resistor of the replica of Q2, lies over that resistor's br end. Its Metal5 bottom plate joins the vcasc strip that feeds the resistor, so the high-impedance node br reaches it only through its top plate and one via stack on the br route.

## Figures

From `signoff run signoff/lna_core.toml` (SIGNOFF PASS), with the layout of this commit:

| Figure | Value |
|---|---|
| lna_core.area_um2 | 62681 |
| lna_core.wiring_fF | 1091 |
| Lowest in-band gain, typ, slow, slow_hot, fast, fast_cold (dB) | 22.06, 21.72, 21.55, 22.25, 22.40 |

The wiring capacitance includes the capacitance of the poly resistor bodies and of the MIM bottom plates to the substrate, which Magic extracts too. Nets with the most wiring capacitance, from `build/extracted/lna_core.spice`:

| Net | Total (fF) | To gnd (fF) |
|---|---|---|
| b1 | 205 | 111 |
| e4 | 171 | 111 |
| emitter | 138 | 108 |
| b3 | 131 | 52 |
| c1 | 120 | 58 |
| b | 28 | 16 |
| colp | 13.8 | 6.7 |
| coln | 4.0 | 2.1 |
| br | 8.0 | 4.3 |

The bottom plates (Metal5) of the input DC block, C1 and C4 are on b1, the emitter and e4, as the schematic orders the plates. colp carries the collector strips of the balance dummies, which coln has no counterpart of. Of the 3.7 fF from br to nets other than gnd, 2.0 fF is to vcasc, in parallel with CBR, 1.3 fF to the bodies of the replica's two base resistors and 0.4 fF to e2r. Node br has 1.8 fF more to gnd with CBR drawn than with its route alone.

At the typical corner the ac bench gave a lowest in-band gain of 22.06 dB and a highest S11 of -14.25 dB with the core extracted, against 23.09 dB and -14.20 dB on the schematic (`signoff sim signoff/lna_core.toml ac --corner typ --samples 0`, with and without `--schematic`).

## Drawn sizes

The load resistors are drawn 0.965 um long, since the schematic's 0.963 um lies off the 5 nm grid. LVS holds them within its 1 % tolerance. A single cmim of 10 pF breaks MIM.g (at most 5625 um2 of MIM in one device) as well as the PCell's 8 pF, so C0 and the input DC block are four units each.
