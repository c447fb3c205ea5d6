# ptat_bias overshoot on the 100 ns and 10 us supply ramps

The start-up bench of the first cut settled within 20 us on the short ramps, but its supply current overshot on the way there. At the typical corner the peak was 1.52 times the final current on the 100 ns ramp and 1.36 times on the 10 us ramp. In scratch runs of the cell alone the core-unit current peaked at 1.57 times its final value at fast and 1.78 times at fast_cold on the 10 us ramp. A few millivolts of vbias above its final value are enough for this, since the core current follows vbias exponentially behind only 8 mV of emitter degeneration.

## Cause

On the 100 ns ramp fb had no capacitance to ground. xrp dragged it up with the supply, n3 followed through the Miller capacitor, and vbias reached 1.05 V before the loop acted. On the 10 us ramp nr and the shunt stage's emitters follow the supply, so n3 has to follow it as well, and the 20 pF Miller capacitor asked the comparator for 20 pF times the ramp rate. At 0.275 V/us that is more than its 7.8 uA tail, and it left an error of 40 to 70 mV at the comparator inputs, which the PTAT core reads as 40 to 60 % too much current. At the fast corner the shunt stage also ran out of tail current (e2/50 kohm, about 10 uA) before it could absorb the rising current of xrp.

## Fix

| Device | Before | Now | Reason |
|---|---|---|---|
| xcfb, fb to ground | none | 20 pF | holds fb against a fast supply edge |
| xcm, Miller | 20 pF | 5 pF (7.5 pF first) | less comparator current to follow a ramp |
| xr2, shunt tail | 50 kohm | 33 kohm | sinks more than xrp feeds at 2.25 V |

With the 20 pF on fb the loop no longer relies on the Miller capacitor alone, and its phase margin went up. The first loop bench (cell with approximate loads) read 65 to 82 deg over the five corners, against 59 to 129 deg before. The stronger shunt stage raised the supply at which the cell starts at -40 C to 2.09 V, so xrd went from 625 kohm to 200 kohm, which runs the start-up stack at about 1.5 uA a unit. With xrp at 65 kohm the cell now starts from 1.77 V at slow (DC sweep of the cell alone).

## Results

`signoff sim signoff/bolsplit.toml startup --corner CORNER` with the extracted lna_core. The overshoot is the highest supply current from the start of the ramp to 50 us after its end, over the current at that instant.

| Corner | 100 ns | 10 us | 1 ms |
|---|---|---|---|
| typ | 1.0037 | 1.1118 | 1.0011 |
| slow | 1.0050 | 1.0534 | 1.0016 |
| slow_hot | 1.0066 | 1.0117 | 1.0009 |
| fast | 1.0051 | 1.1317 | 1.0008 |
| fast_cold | 1.0029 | 1.1366 | 1.0013 |
| skew_hot | 1.0091 | 1.0756 | 1.0006 |

The 10 us ramp stays the largest case, because the comparator still has to carry the Miller current while the supply rises. A smaller Miller capacitor (5 pF) lowered it to 1.09 at fast_cold in scratch runs but cost up to 12 deg of margin (slow_hot).

The crossing runs (see the note on the crossings) found the 10 us ramp at 1.237 with 7.5 pF at typical process, 2.75 V and 85 C, and 1.236 at hbt bcs against res and cap wcs at 2.75 V and -40 C, over the project's limit of 1.2. The Miller capacitor is now 5 pF. The same four worst crossings then read 1.07 to 1.14 on the 10 us ramp, and the bias loop bench (the fan-out of fb broken, whole amplifier with lna_core extracted) read 58 to 78 deg over the six corners of the configuration (`signoff sim` with `--out` in build/).
