# ptat_bias loop margin lost on the IP extracted whole

Once the whole IP was simulated extracted, the bias loop bench read 58.6 deg at typ and 40.3 deg at fast_cold, against 70.4 and 66.4 deg on the schematics. The specification asks for at least 45 deg. A copy of the extracted netlist without any capacitor on the inner nets of ptat_bias read 63.6 deg at fast_cold, so the loss was in the drawing of the cell itself.

## Cause

Above a few MHz the loop closes mainly through the replica path. A rise of fb lifts vbias and rep, xqr sinks more current, nr falls by that current times 249 kohm, and xq5r hands more of the shunt tail to xq5, which pulls fb down. This path has no Miller capacitor on it, and its pole is set by the capacitance on nr. xqrd and xqna pass the current of any capacitance on rd and na into nr as well, so their wiring loads nr too. The comparator path is held by the Miller capacitor at these frequencies.

The first drawing put nr in bad company:

- The Metal4 lines of n3, nr and n1 left the field side by side at a pitch of 0.68 um, over 17 um.
- nr's Metal3 track in the start-up row ran between those of e2 and na, and one track from vbias, over 107 um.
- rd ran next to n1 on a collector track, and its line ran 0.9 um beside the vbias line over 24 um.

Extracted, nr carried 29.2 fF, rd 12.6 fF and na 16.5 fF. n1 is the comparator output that the Miller capacitor does not hold, so its 3.7 fF onto nr is a small version of the bypass that made the first cut of the cell oscillate (see the note on the loop oscillation). The loop bench was run by hand, at fast_cold, on copies of the extracted netlist from `signoff sim signoff/bolsplit.toml loop --corner fast_cold --samples 0` with single capacitors removed. The results were 46.6 deg without the n1 to nr capacitor, 53.8 deg without any capacitor on nr, and 45.4 deg without any capacitor on rd.

A capacitor that holds nr still does not help, because nr carries the loop. The same bench run by hand on the schematic netlist at fast_cold, with a capacitor from nr to ground added, read 56.8 deg with 30 fF and 45.3 deg with 100 fF, against 66.4 deg without. With 1 pF or more it found the cell still moving at the end of its 40 us settling run.

## Fix

The drawing keeps the moving nets away from nr, rd and na.

- The nine xrcr segments are one run of stripes to the right of the comparator loads, which now interleave as ACCA. The nr line leaves the field at least 6.1 um from the n3 and n1 lines.
- In the start-up row nr's track lies between those of na and rd, which follow nr, and s is the next net beyond rd.
- xqst's emitter reaches vbias on an upper track that ends at the vbias line. Before, vbias ran on a lower track beside na and one track from nr, out to xrba.
- rd moved from the upper tracks, where it ran beside n1, to the lower tracks, and its line moved from x = 108.4 to 107.6 um, away from the vbias line.

The coupling of nr to n1, n3, e2 and vbias fell from 16.1 fF to 1.1 fF in all, and that of rd to vbias and n1 from 3.7 to 1.0 fF. nr now carries 22.3 fF, of which 7.6 fF is to na and rd. This alone gave 63.1 deg at typ and 53.4 deg at fast_cold, which left fast_cold less than 10 deg over the limit.

xcer, 0.6 pF from er to ground, was then added across xrer. xrer is about 25 kohm, so xcer puts a zero near 10 MHz into the transconductance of xqr and with it into the replica path, where it offsets the pole of nr close to the crossing. It is drawn over the 64:1 loads, with its bottom plate joined to that of xct and its top plate on a line of its own from the er track. It moves no DC level. The value was chosen with the loop bench run by hand on copies of the extracted netlist with the capacitor added. On the old drawing 0.5 or 1 pF took fast_cold from 40 to 57 deg. On the new drawing 0.5, 0.7 and 1 pF gave 70.9, 71.7 and 66.2 deg at fast_cold and 66.2, 67.3 and 69.0 deg at slow_hot.

## Results

`signoff sim signoff/bolsplit.toml loop --corner typ,slow,slow_hot,fast,fast_cold --samples 0` on the IP extracted whole, and with `--schematic`. The column for the drawing alone was run at typ and fast_cold only.

| Corner | Extracted, before | Drawing alone | Extracted, now | Schematic, before | Schematic, now |
|---|---|---|---|---|---|
| typ | 58.64 | 63.10 | 79.32 | 70.41 | 88.51 |
| slow | 66.93 | | 89.32 | 84.21 | 101.72 |
| slow_hot | 68.32 | | 67.56 | 63.61 | 67.73 |
| fast | 51.82 | | 72.50 | 63.80 | 81.80 |
| fast_cold | 40.28 | 53.41 | 71.44 | 66.39 | 86.26 |

The start-up bench on the IP extracted whole, `signoff sim signoff/bolsplit.toml startup` at the same corners. The settling times stay below 7 us. The overshoot on the 10 us ramp rose most at fast_cold, from 1.114 to 1.135. Of that, 0.012 came from the drawing, since the same run by hand with xcer taken out of the netlist read 1.126.

| Corner | Settling, 100 ns, 10 us, 1 ms (us) | Overshoot on the 10 us ramp, before | Overshoot on the 10 us ramp, now |
|---|---|---|---|
| typ | 3.06, 0.17, 0 | 1.113 | 1.124 |
| slow | 6.32, 0.70, 0 | 1.120 | 1.123 |
| slow_hot | 5.50, 0.77, 0 | 1.085 | 1.086 |
| fast | 1.32, 0.13, 0 | 1.060 | 1.060 |
| fast_cold | 1.78, 0.14, 0 | 1.114 | 1.135 |

The overshoot on the other two ramps is at most 1.032. The supply current after the ramp is at least 7.17 mA, and the highest VCE at 2.75 V is 1.425 V at fast_cold, as before (`signoff sim signoff/bolsplit.toml dc`).

The crossings of the specification's ranges (see the note on the crossings) were run again for the loop and the start-up, with `tools/crossings.toml`, on the IP extracted whole. The lowest margin is now 54.0 deg at ff_hot_low, where the old drawing read 54.5 deg. The old drawing read 43.7 deg at hbt_bcs_cold and 46.1 deg at tt_cold_high, and these now read 74.0 and 75.7 deg. The start-up overshoot on the 10 us ramp at tt_cold_low rose from 1.179 to 1.198, against the project's limit of 1.2. There the cell comes up only in the last microsecond of the ramp, and the comparator is still slewing when the current passes its final value. Without xcer it reads 1.190 (the same run by hand with xcer taken out of the netlist).

## With side a and side b at 64 units

Side a and side b were later doubled for the spread of the bias under mismatch (see the note on the bias spread), which took xrk from five to four stripes and made the block 54 um taller. The nets of the loop kept their routes. In the CI run of `signoff run signoff/bolsplit.toml` the loop bench reads 81.08, 93.24, 69.91, 74.50, 75.64 and 67.82 deg at typ, slow, slow_hot, fast, fast_cold and skew_hot, and the overshoot on the 10 us ramp 1.119, 1.121, 1.052, 1.056, 1.137 and 1.080. At the crossings the lowest margin is 54.5 deg at ff_hot_low, and the overshoot at tt_cold_low reads 1.198 (see the note on the crossings).
