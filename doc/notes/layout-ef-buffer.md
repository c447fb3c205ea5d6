# Layout of ef_buffer

`layout/ef_buffer.py`, run by `make layout`, draws ef_buffer with the kit's PCells through `layout/kit.py` and writes `build/layout/ef_buffer.gds` and `doc/ef_buffer_layout.png`. The block is 128.0 by 45.0 um. The p half lies left of the axis and the n half right of it, drawn as mirror images, and xrdrop and xcdec lie on the axis.

Each tail group is one row of ten npn13G2 units at a 6.3 um pitch, the eight tail units closed by a dummy at each end. The two rows meet at a substrate tie on the axis. A Metal2 rail through the row joins the eight emitters and drops to the emitter resistor under the row centre. The collectors rise to a Metal3 rail above the row and the bases fall to a Metal3 rail below it. Each dummy has its collector and base on the tie beside it and its emitter on its own resistor to gnd. The 20 kohm base resistor runs along the row between the emitter resistors and the base rail, with its vtail end next to the axis. Each follower sits above the middle of its row and drops its emitter onto the centre of the collector rail, so four tail units draw from each side of the tap. The follower ring is tied to the tail row by one Metal1 strip.

The three capacitors lie over the devices, with their Metal5 bottom plates on gnd, joined to the gnd strap by via stacks beside the emitter resistors. xcdec covers the axis and xrdrop lies beneath it. Its top plate is reached on TopMetal1 from the col route in the gaps between the capacitors. Each base capacitor covers the outer half of its row, and its top plate is tied to the base rail beyond the end of the row.

## Ports

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal4 | bottom edge, 28.0 um left and right of the axis |
| outp, outn | Metal4 | left and right edges, 17.2 um above the bottom edge |
| vtail | Metal4 | right edge, 4.7 um above the bottom edge |
| vcc | TopMetal1 | strap along the top edge, 3 um wide |
| gnd | TopMetal1 | strap along the bottom edge, 3 um wide |

## Figures

From `signoff run signoff/ef_buffer.toml -j 2` (SIGNOFF PASS), in which ef_buffer is extracted and the rest of the amplifier is simulated on its schematic:

| Figure | Value |
|---|---|
| ef_buffer.area_um2 | 5760 |
| ef_buffer.wiring_fF | 169.9 |

The imbalance row is met at every corner. The schematic column is the same bench with ef_buffer on its schematic (`signoff sim signoff/ef_buffer.toml ac --corner CORNER --samples 0 --schematic`), run right after with the same sources.

| Corner | Imbalance, extracted (dB) | Imbalance, schematic (dB) |
|---|---|---|
| typ | 0.096 | 0.098 |
| slow | 0.044 | 0.046 |
| slow_hot | 0.085 | 0.087 |
| fast | 0.150 | 0.152 |
| fast_cold | 0.111 | 0.113 |

Nets with the most wiring capacitance, from `build/signoff/ef_buffer/netlists/ef_buffer.spice` of that run:

| Net | Total (fF) | To gnd (fF) |
|---|---|---|
| col | 24.0 | 18.1 |
| tbp | 20.6 | 17.2 |
| tbn | 20.6 | 15.7 |
| outp | 15.2 | 12.1 |
| outn | 15.2 | 12.1 |
| tep | 12.6 | 8.7 |
| ten | 12.8 | 8.7 |
| inp | 4.8 | 3.5 |
| inn | 4.9 | 3.4 |

The outputs and inputs carry more than the 8 fF and 2 fF that the schematic's wire loads estimated, equally on both halves. tbn has 1.4 fF to vtail where tbp has it to gnd, because vtail runs under the n row to its pin.

## Drawn sizes

The script reads the resistor lengths from the schematic and rounds them to the 5 nm grid. The emitter resistors and the dummy resistors are therefore drawn 1.275 um long for the schematic's 1.274 um, inside the 1 % tolerance of LVS. Places that depend on a length, such as the vcc via stack on xrdrop, follow it. Trial builds with xrdrop from 1.5 to 12.5 um long stayed clean in DRC and LVS.

Every route that carries more than 0.3 mA is sized in the table `ROUTES` of the script for the currents of `signoff sim signoff/bolsplit.toml dc --corner fast --samples 0` (85 C, 2.75 V): 1.32 mA in each follower and each tail group, and 2.63 mA in xrdrop.

The estimated wire loads (xcpip, xcpin, xcpop, xcpon) were removed from the schematic, and the four dummy units and their resistors are listed in it as xqdum_1 to xqdum_4 and xredum_1 to xredum_4.
