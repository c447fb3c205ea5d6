# Layout of lna_core

`layout/lna_core.py` draws lna_core with the kit's PCells into `build/layout/lna_core.gds`, and the top cell's script draws it again inside `bolsplit`. The core is 312.4 by 248.5 um.

## Array and emitter returns

The 32 Q1 units and the 32 Q3 units share one array of five rows of 15, in a checkerboard, with a dummy unit at each row end and one at the centre, so Q1 and Q3 have the same density and centroid. Each unit's emitter resistor lies above or below it, and the side alternates with the row and the device: in even rows Q1 returns below and Q3 above, in odd rows the other way round. Every gap between two rows then holds the feet of one net only, and a TopMetal1 bar 12 um wide covers each gap. The three emitter bars join a bus at the left of the array, which runs out to the emitter pin, and the three gnd bars join a bus at the right, which the top cell's gnd strap lands on. Each foot reaches its bar through a stack of 16 cuts a level and three TopVia1 cuts. The collector and base lines of Q1 and Q3 run on Metal3 in every row and meet Metal4 spines at the sides. The mirror's replica of Q1 has moved out of the array into the mirror's own row, so no line crosses the array.

The script solves the resistance network of each comb from its geometry (`comb_estimate`), with every unit as a current source into its foot:

| Return | Feet | Spread between feet | Resistance common to all units | Cuts a unit |
|---|---|---|---|---|
| Q1 to the emitter pin | 32 | 1.79 mV per mA a unit | 18.8 mohm | 2.8 ohm |
| Q3 to the gnd drop | 32 | 1.61 mV per mA a unit | 17.2 mohm | 2.8 ohm |

At the typical 0.12 mA a unit the feet lie within 0.22 mV of each other, under 1 % of a unit's current through its 64 ohm resistor and re. The common resistance is under a hundredth of RE1. The 2.8 ohm of cuts adds to every 64 ohm unit alike, which raises RE1 by 4 %. Wire resistance is not extracted, so these figures are the script's own estimate, not a simulation.

## Cascode stage, loads and balance

Q2 and Q4 (Nx=10) lie on either side of the axis, with node B between them and across the axis on Metal1. Each collector rail is strapped on Metal2 through 38 Via1 cuts and carried up to its load (rppd 6.5 um wide) through 24 cuts. Each emitter strip is strapped on Metal3 through 60 Via2 cuts down to RE2 or RE4, whose far end reaches the c1 or e4 spine on Metal4 3 um wide. The loads join vl on a Metal3 bar 4.4 um high, and RCM (12 um wide, 48 cuts a level) joins vl to the vcc strap on TopMetal1.

Four Nx=8 balance dummies lie left of Q2, collector on colp and base and emitter on node B. Four more lie right of Q4 as its mirror image, every terminal on coln, so both outputs carry the same collector-substrate junction. Their collector rails are joined on Metal1, clear of the emitter strips, so colp reaches node B only through the dummies' own junctions and the rails inside the PCell. The dummies' emitter strips are node B on the left and coln on the right, which puts their wiring on coln alone, so a Metal2 plate of 40 um on colp (`TRIM`) gives it the same wiring to gnd. From `build/extracted/lna_core.spice`:

| Net | Total (fF) | To gnd (fF) | To node B (fF) |
|---|---|---|---|
| colp | 30.1 | 15.7 | 6.5 |
| coln | 30.2 | 21.4 | 0.2 |
| b | 30.7 | 17.5 | |

## Current density

Every resistor and every route that carries current is an entry of the script's table `ROUTES` (net, current at fast, layer, width, cuts), and the drawing takes its widths and cuts from it. `tests/test_routes.py` holds every entry to the kit's limits at 105 C, with rppd heads counted as contacts at their 0.34 um pitch. The largest are RCM (10.15 mA in 12 um), the loads (5.08 mA in 6.5 um) and the c1 and e4 spines (5.08 mA on 4 um of Metal4).

## Figures

| Figure | Value | Run |
|---|---|---|
| lna_core.area_um2 | 77631 | `signoff run signoff/lna_core.toml --only lvs` |
| DRC, LVS | clean, matched | the same run |
