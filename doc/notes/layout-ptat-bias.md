# Layout of ptat_bias

`layout/ptat_bias.py` draws ptat_bias from the kit's PCells. Run alone, or by `make layout`, it writes `build/layout/ptat_bias.gds` and `doc/ptat_bias_layout.png`. Its `draw()` returns the cell for the top level. The block is 223.7 by 129.5 um. It takes every resistor's l and b from `circuit/ptat_bias.spice`, and every resistor's width from its entry in `ROUTES`.

## Floorplan

The transistors lie in rows of 18 slots at a pitch of 6.3 um on the left, and the resistors in a field of two tiers on the right.

| Row, from the bottom | Contents |
|---|---|
| Side a and b array, four rows | 32 side-a and 32 side-b units in pairs, the side-a unit of a pair on alternate sides from row to row and pair to pair, so both sides share one centroid. A dummy closes each row end. |
| Follower row | xqf, xqdf, the eight xqtt units and xqdt, the four xqsf sinks, xqvt1, xqt1 and xqr |
| Comparator row | xq3 and xq4 in ABBA order, with a dummy at each end |
| Start-up row | the xqs stack, xqst, the clamp, the shunt stage, xqg1, xqka and xqkb |
| Top | xcm as three units, over wiring only |

Every unit resistor of the side a type (xrea, xresf, xrevt1, xret1) is bent nine times and lies under the pair that holds its transistor, with its emitter contact on the side of that transistor. The array dummies each have their own resistor of four stripes under them. The collectors run on Metal3 tracks above the units and the bases and emitters on tracks below them, and the substrate is contacted on every side of every ring. In the start-up row nr's track lies between those of na and rd, which follow nr, and nets that move with the loop are kept at least a track away from nr, rd and na. The loop closes through nr above a few MHz, so its wiring sets the phase margin (see the note on the loop margin of the IP extracted whole).

The lower tier of the field holds the resistors with a gnd end, with their gnd contacts in the gnd strap: the divider, xreg, xrcomp, xr2, xrer and xrxb. The upper tier holds those with a vcc end, with their vcc contacts in the vcc strap: xrx, xrp, xrd, the comparator loads, the 64:1 loads and xrba. The other contacts of both tiers meet between them, at 63.3 um, where each net goes up or down on its own Metal4 line to the Metal3 tracks of the rows. The two comparator loads interleave their nine segments each as ACCA, the nine segments of their replica xrcr lie in one run to the right of them, and the four xrla segments sit at stripes 2, 7, 12 and 17 of the twenty 64:1 stripes. Segments that are not neighbours are joined on Metal2.

xcfb is six units, four over the field and two on the left with xcb, all with their bottom plates on the gnd strap. xct lies over the field next to the vtail line. xcer lies over the 64:1 loads above xct, with its bottom plate joined to xct's and its top plate on a Metal4 line of its own from the er track, at x = 177.9 um. vcc and gnd are TopMetal1 straps along the whole top and bottom edges. vbias and vtail are labelled on Metal4 lines that reach the top edge, vbias at x = 109.3 um and vtail at x = 222.5 um.

## Schematic changes

The ratioed resistors are equal segments, the long ones are drawn with the PCell's bends, and the dummies are listed.

| Resistor | Drawn as | Value against the old one |
|---|---|---|
| xrea, xresf, xrevt1, xret1 | l = 2.815 um, b = 9 | -0.06 % |
| xrla, xrlb | 4 in parallel and 16 in series of 15.54 kohm | +0.12 %, -0.15 % |
| xrk | one device, l = 58.44 um, b = 4 | 0.00 % |
| xrr, xrg | 9, and 34 plus 3 in parallel, of 30 kohm | 0.00 % |
| xrc3, xrc4, xrcr | 9 in series of 27.67 kohm | 0.00 % |
| xrxb | l = 53.19 um, b = 12 | -0.34 % |
| xrcomp, xrba, xrx, xrd, xrp, xr2, xreg, xrer | bent to the tier height | within 0.02 % |

xrk stays one device, because the loop bench breaks the loop at fb and looks for exactly one rppd from fb to vk. The loads are exactly 64:1 where they were 64.18:1, and that alone lowered the core current by 0.6 %, since the current goes with 32 xrxb / 64 - xrea. xrxb is 0.34 % lower to hold it.

The typical figures below were run with `signoff sim signoff/bolsplit.toml startup|loop|dc --corner typ --samples 0` (loop also at fast_cold) on two copies of the project that differ only in `circuit/ptat_bias.spice`, both on the schematics.

| Figure | Before | After |
|---|---|---|
| startup.settle_us, tramp 100 ns, 10 us, 1 ms | 2.769, 0.155, 0 | 2.761, 0.154, 0 |
| startup.overshoot, tramp 10 us | 1.089 | 1.097 |
| dc.power_mw | 26.635 | 26.625 |
| dc.ic_q1_ma | 3.8532 | 3.8514 |
| dc.offset_mv | 0.098 | 0.097 |
| loop.pm_deg, typ and fast_cold | 64.96, 60.30 | 70.37, 66.35 |

The phase margin rose because the model lumps half of a resistor's body capacitance at each end, and a chain of segments puts less of it on cb, n1, n3 and nr. Taken one at a time at typ, the segmented xrla and xrlb with the dummies gave 68.39 deg, the segmented comparator loads 66.77 deg, the divider 65.13 deg and the bent resistors 64.85 deg. Drawing xrla again as one 10 um device moved the margin by under 0.2 deg.

## Currents

The table in the script holds the currents of the fast dc run (85 C, 2.75 V). The largest are the supply of the block, 0.47 mA on each strap, the 0.41 mA of the gnd line on the left, and the 0.34 mA of the side-a current on ka and ca (xqka's emitter and collector, the ka and ca lines, the ca bar under xrla and its 2x2 via). Each xrla segment carries 0.084 mA. `kit.overloaded(ROUTES)` is empty, and the script refuses to write a layout otherwise.

## Figures

From `signoff run signoff/ptat_bias.toml -j 2` (SIGNOFF PASS), with the layout of this commit:

| Figure | Value |
|---|---|
| ptat_bias.area_um2 | 28969 |
| ptat_bias.wiring_fF | 2956 |
| startup.settle_us at typ, tramp 100 ns, 10 us, 1 ms | 3.07, 0.17, 0 |
| startup.settle_us at slow | 6.34, 0.70, 0 |
| startup.settle_us at slow_hot | 5.51, 0.77, 0 |
| startup.settle_us at fast | 1.32, 0.13, 0 |
| startup.settle_us at fast_cold | 1.78, 0.14, 0 |

The wiring capacitance includes the resistor bodies and the MIM bottom plates. Of it, n3 carries 116 fF, fb 110 fF, rep 192 fF and eb 177 fF.

## Found while drawing

The first LVS run found er shorted to rep. The Metal3 pad of the via on the top contact of xrer sat on the row-2 rep track, which crosses the field to the rep line. That via now sits 1 um above the contact. The TopMetal1 plates of the cmim units nearly fill their MIM, so units of the same net need 1.8 um between them, or a full bridge, and keep the 1.64 um TopMetal1 space to the straps.
