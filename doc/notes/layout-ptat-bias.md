# Layout of ptat_bias

`layout/ptat_bias.py` draws ptat_bias from the kit's PCells. Run alone, or by `make layout`, it writes `build/layout/ptat_bias.gds` and `doc/ptat_bias_layout.png`. Its `draw()` returns the cell for the top level. The block is 230.0 by 183.5 um. It takes every resistor's l and b from `circuit/ptat_bias.spice`, and every resistor's width from its entry in `ROUTES`.

## Floorplan

The transistors lie in rows of 18 slots at a pitch of 6.3 um on the left, the start-up row with one more slot at its left end, and the resistors in a field of two tiers on the right.

| Row, from the bottom | Contents |
|---|---|
| Side a and b array, eight rows | 64 side-a and 64 side-b units in pairs, the side-a unit of a pair on alternate sides from row to row and pair to pair, so every row, and with it the array, has both sides on one centroid. A dummy closes each row end, sixteen in all. |
| Follower row | xqf, xqdf, the eight xqtt units and xqdt, the four xqsf sinks, xqvt1, xqt1 and xqr |
| Comparator row | xq3 and xq4 in ABBA order, with a dummy at each end |
| Start-up row | xqcl, the n1 clamp, in the slot at the left end, then the xqs stack, xqst, the anti-windup clamp, the shunt stage, xqg1, xqka and xqkb |
| Top | xcm as three units, over wiring only |

Every unit resistor of the side a type (xrea, xresf, xrevt1, xret1) is bent nine times and lies under the pair that holds its transistor, with its emitter contact on the side of that transistor. The array dummies each have their own resistor of four stripes under them. The collectors run on Metal3 tracks above the units and the bases and emitters on tracks below them, and the substrate is contacted on every side of every ring. The gnd line runs on Metal4 at the left end of the rows, and the ka, rep, eb and kb lines at the right end, each through all eight array rows. Of the rep and eb tracks only two cross the field, the follower row's rep track to xrba and the top array row's eb track to xrxb. In the start-up row nr's track lies between those of na and rd, which follow nr, and nets that move with the loop are kept at least a track away from nr, rd and na. The loop closes through nr above a few MHz, so its wiring sets the phase margin (see the note on the loop margin of the IP extracted whole).

xqcl sits in a slot of its own at the left end of the start-up row, because the rows are full and the field meets their right ends, and the comparator row keeps its abba order and its end dummies. It is drawn as a diode like the xqs units, its collector up to the start-up row's n1 track and its emitter up to the ca track beside it, so both tracks run the whole length of the row, above it and clear of the nr, rd and na tracks below it. The outer side of its ring has a via of its own onto the comparator row's gnd track, and the vcc and gnd straps reach the new left edge.

The lower tier of the field starts at 55 um, level with the fifth array row, so that the field keeps its place against the follower, comparator and start-up rows. The routes between them are drawn as with four array rows, apart from fb at xrk and the wider ca path. The lower tier holds the resistors with a gnd end: the divider, xreg, xrcomp, xr2, xrer and xrxb. Their gnd contacts reach the gnd strap on Metal1 through the space below the field. The upper tier holds those with a vcc end, with their vcc contacts in the vcc strap: xrx, xrp, xrd, the comparator loads, the 128:1 loads and xrba. The other contacts of both tiers meet between them, at 117.3 um, where each net goes up or down on its own Metal4 line to the Metal3 tracks of the rows. The two comparator loads interleave their nine segments each as ACCA, and the nine segments of their replica xrcr lie in one run to the right of them. The eight xrla segments sit at stripes 1, 4, 7 and so on to 22 of the twenty-four 128:1 stripes, and the xrlb chain steps over each of them on Metal2 below the ca bar. Other segments that are not neighbours are joined on Metal2 as well.

xrk has four stripes with both contacts at the bottom of the lower tier. It sits one stripe to the right of the divider run, so its fb contact lies under the fb line, which runs down to it on Metal4.

xcfb is four units, all with their bottom plates on the gnd strap. Two stand on the gnd strap below the field and reach over the foot of the lower tier, one lies over the upper tier and one over the lower four array rows. xcb lies over the eighth array row and the follower row. xct lies over the field next to the vtail line. xcer lies over the 128:1 loads above xct, with its bottom plate joined to xct's and its top plate on a Metal4 line of its own from the er track, at x = 177.9 um. vcc and gnd are TopMetal1 straps along the whole top and bottom edges. vbias and vtail are labelled on Metal4 lines that reach the top edge, vbias at x = 109.3 um and vtail at x = 222.5 um.

## Drawn forms of the resistors

The ratioed resistors are equal segments, the long ones are drawn with the PCell's bends, and the dummies are listed in the schematic.

| Resistor | Drawn as |
|---|---|
| xrea, xresf, xrevt1, xret1 | l = 2.815 um, b = 9 |
| xredum | l = 2.815 um, b = 3 |
| xrla, xrlb | 8 in parallel and 16 in series of 15.54 kohm |
| xrk | one device, l = 58.5 um, b = 3 |
| xrr, xrg | 9, and 34 plus 3 in parallel, of 30 kohm |
| xrc3, xrc4, xrcr | 9 in series of 27.67 kohm |
| xrxb | w = 3.5 um, l = 51.34 um, b = 12 |
| xrba | w = 2 um, l = 44.34 um, b = 5 |
| xrcomp, xrx, xrd, xrp, xr2, xreg, xrer | bent to the tier height |

xrk stays one device, because the loop bench breaks the loop at fb and looks for exactly one rppd from fb to vk.

When the resistors were first segmented, on the core of 32 units a side, the loop margin on the schematics rose from 64.96 to 70.37 deg at typ and from 60.30 to 66.35 deg at fast_cold. The model lumps half of a resistor's body capacitance at each end, and a chain of segments puts less of it on cb, n1, n3 and nr.

## Currents

The table in the script holds the currents of `signoff sim signoff/bolsplit.toml dc --corner fast --samples 0 --schematic` (85 C, 2.75 V). The side-a current is 0.674 mA, and it sets the largest routes.

| Route | Current, mA | Drawn as | Limit, mA |
|---|---|---|---|
| vcc and gnd straps | 0.80, 0.79 | TopMetal1, 3 um | 45 |
| gnd line at the left end of the rows | 0.74 | Metal4, 0.6 um, 2 x 2 cuts into the strap | 1.2 |
| ka, xqka's emitter | 0.68 | Metal2, 0.6 um, 1 x 2 cuts up to Metal4 | 0.8 |
| ka line | 0.68 | Metal4, 0.4 um | 0.8 |
| ca, xqka's collector | 0.68 | Metal1, 0.8 um, 2 x 1 cuts up to Metal3 | 0.8 |
| ca track and line | 0.68 | Metal3 and Metal4, 0.4 um, 2 x 1 cuts between them | 0.8 |
| ca bar under xrla | 0.59 | Metal2, 0.4 um | 0.8 |
| ca drop from the bar | 0.68 | 2 x 2 cuts up to Metal4 | 0.8 |

Each xrla segment carries 0.084 mA and each array row's ka and gnd tracks 0.084 mA. rep carries only base currents, under 0.01 mA. `kit.overloaded(ROUTES)` is empty, and the script refuses to write a layout otherwise.

## Figures

From `signoff run signoff/ptat_bias.toml -j 2` (SIGNOFF PASS), with the layout of this commit:

| Figure | Value |
|---|---|
| ptat_bias.area_um2 | 42205 |
| ptat_bias.wiring_fF | 3283 |
| startup.settle_us at typ, tramp 100 ns, 10 us, 1 ms | 3.03, 0.16, 0 |
| startup.settle_us at slow | 6.29, 0.69, 0 |
| startup.settle_us at slow_hot | 5.21, 0.40, 0 |
| startup.settle_us at fast | 1.32, 0.12, 0 |
| startup.settle_us at fast_cold | 1.74, 0.14, 0 |

The wiring capacitance includes the resistor bodies and the MIM bottom plates. Of it, n3 carries 118 fF, fb 120 fF, rep 199 fF and eb 207 fF. nr and rd carry the same capacitance, to the same nets, as with four array rows. n1 carries 69 fF and ca 51 fF, 16 fF of it between them, since their tracks run side by side along the start-up row to xqcl. The ca track passes 0.45 um below the edge of the Metal5 plates of xcm, which puts 2.5 fF between ca and n3.

On the IP extracted whole, with `signoff sim signoff/bolsplit.toml loop --corner typ,slow,slow_hot,fast,fast_cold --samples 0`, the loop margin is 79.83, 92.48, 70.87, 73.07 and 75.84 deg. `signoff sim signoff/bolsplit.toml dc --corner typ --samples 30` reads bias_mismatch 0.0247, where the schematics read 0.0181, and 27.16 mW at typ. Before xqcl the same runs read 0.0185 and 0.0163. The added device moves the fixed-seed draw of every device after it, and the schematics read 0.0181 as well with xqcl tied off to gnd, so the clamp itself does not move the spread. `signoff sim signoff/bolsplit.toml startup --corner typ --samples 0` settles in 3.03, 0.16 and 0 us, with an overshoot of 1.113 on the 10 us ramp.

## Found while drawing

The first LVS run found er shorted to rep. The Metal3 pad of the via on the top contact of xrer sat on the row-2 rep track, which then crossed the field to the rep line. That via now sits 1 um above the contact. The TopMetal1 plates of the cmim units nearly fill their MIM, so units of the same net need 1.8 um between them, or a full bridge, and keep the 1.64 um TopMetal1 space to the straps.

The via stacks of two cuts on ka and ca failed the minimum area of their inner Metal2 and Metal3 pads, so the script grows those pads to the size of the cuts.

The first drawing with eight array rows ran the rep and eb tracks of every row across the field to the lines of xrba and xrxb, as the four rows had done. rep then carried 323 fF and eb 319 fF, 149 fF of it between the two, since their tracks run side by side. On the IP extracted whole the start-up overshoot on the 10 us ramp at tt_cold_low, one of the crossings of the specification's ranges, read 1.2017 against the project's limit of 1.2, and 1.1667 on the schematics (`signoff sim tools/crossings.toml startup --corner tt_cold_low --samples 0`, with and without `--schematic`). The same run by hand on copies of the extracted netlist read 1.1900 without the capacitors of rep and eb, and 1.1662 without any capacitor on the nets of ptat_bias. The array rows now end their rep and eb tracks on Metal4 lines of their own at x = 108.0 and 110.2 um, between the ka and kb lines. rep carries 199 fF and eb 207 fF, and the overshoot reads 1.1977.
