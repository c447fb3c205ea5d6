# ptat_bias overshoots while the supply passes 1.8 to 2.2 V

On the 1 ms supply ramp at the fast corner the first cut of the cell stopped the transient at 1.787 V, with the core-unit current climbing through 140 uA, side a's cascode saturated (collector 0.76 V, base 1.26 V) and n3 at 0.55 V. At slow_hot the run stopped at 0.845 ms. A DC sweep of the supply did not show the fault: swept down from 2.75 V, the cell alone held its current within 2 % down to 1.8 V and then fell (209 uA at 2.75 V and 159 uA at 1.6 V at the fast corner). A transient held at a fixed supply of 1.8 V showed it instead. The cell never settled and swung between 115 and 650 uA a core unit with a period of about 3 us.

## Cause

Each swing had three steps. The drops on the loads pulled ca and cb down until the comparator's common emitter e1 fell to about 20 mV, so the comparator lost its tail current. While the cell was below its operating point the comparator had wound n3 down to 0.15 to 0.3 V below nr, which turned xq5 off and left fb to xrp. When the comparator came back and n3 rose, the Miller capacitor lifted fb before xq5 conducted, and vbias rose by up to 0.16 V. The saturated cascode of side a was a consequence. Cascode bases split so that side b's sat 0.14 V above side a's left both the DC sweep and the oscillation unchanged (peaks of 724 uA at 1.8 V, fast).

## Fix

The cell now fails low through a guard on the comparator's own headroom and no longer winds up.

- A guard transistor on the comparator tail (xqg1, 20 kohm in its emitter) has its base on a tap of the cascode divider at 0.71 fb. When ca falls to that level it takes the tail on the side that lowers the current, so the cell holds ca there and its current falls with the supply while the comparator still has room. This starts near 2.2 V at 85 C and near 1.95 V at -40 C, below the specified 2.25 V. Without the 20 kohm the guard loop oscillated at 1.6 to 1.8 V.
- An anti-windup clamp (xqaw, fed from na, one small-current VBE above nr) keeps n3 within about 0.2 V of nr while the cell runs. While the cell is off na rises to vcc, so the start-up can still pull n3 down.
- xrp is 65 kohm in place of 95 kohm. With 95 kohm fb ran out of room at 1.8 V and -40 C, and the cell oscillated there even with the guard.

The compensation was changed at the same time for the fast ramps (see the note on ramp overshoot).

## Results

Scratch decks of the cell alone, with the core loads of the first loop bench (60 core units on vbias through their base resistors, two eight-unit tails on vtail, collectors at 1.2 V), corner models from `signoff/bolsplit.limits.toml`. Core-unit current in uA, DC sweep of the supply from 2.75 V down:

| Corner | 2.75 V | 2.25 V | 2.0 V | 1.8 V | 1.6 V | Highest over 0 to 2.75 V, relative to 2.75 V |
|---|---|---|---|---|---|---|
| typ | 158 | 157 | 150 | 111 | 48 | 1.000 |
| slow | 111 | 110 | 109 | 87 | 0 | 1.000 |
| slow_hot | 173 | 173 | 157 | 120 | 69 | 1.000 |
| fast | 209 | 209 | 185 | 133 | 80 | 1.003 (at 2.31 V) |
| fast_cold | 132 | 132 | 131 | 107 | 1 | 1.000 |

The same sweep upwards from 0 V follows the same curve once the cell has started, at 1.69, 1.77, 1.67, 1.70 and 1.73 V in the order of the table. The whole amplifier (schematic netlists, rfin and emitter returned through 50 and 0.4 ohm) draws a supply current that rises with the supply over 0 to 2.75 V at all five corners, both ways.

Transients of the cell alone, 10 us ramp to a fixed supply and 90 us held there, at 1.4, 1.6, 1.8, 2.0 and 2.2 V at all five corners: each settles without oscillation, and the highest current is at most 1.006 times the current at 2.75 V, except at fast and 2.2 V, where the start overshoots to 1.10 times and settles at 1.00.

On the amplifier's own start-up bench the 1 ms ramp now completes at every corner, with overshoot figures of 1.0006 to 1.0016 (`signoff sim signoff/bolsplit.toml startup --corner CORNER`, extracted lna_core).
