# Collector-emitter voltage through a supply ramp

The vce row reads every npn13G2 at the dc bench's operating point alone. The ramp bench (`benches/ramp.spice`, measured by `bolsplit/ramp.py`) reads the highest VCE of any npn13G2 from the start of a linear supply ramp at the package pin to 50 us after its end, on the IP extracted whole in its package, at 2.75 V. On the first run of it (`signoff sim signoff/bolsplit.toml ramp --samples 0`, before the n1 clamp) every corner read 2.74 V on the 100 ns ramp, and the 10 us ramp read 1.511 V at slow_hot and 1.516 V at skew_hot. The 1 ms ramp read at most 1.424 V (fast_cold, the buffer tails at their operating point).

## Cause

The bias comes up 1 to 2 us after the supply. fb charges through xrp (65 kohm) into 20 pF and the 5 pF Miller capacitor, and vbias, vtail and vk follow it. Until then the bases of the cascodes, followers and tails sit low while their loads pull the collectors to vcc, so one device of each stack carries nearly the whole supply. At fast_cold after a 100 ns ramp xqka read 2.74 V, xqaw 2.55 V, the vtail followers 2.32 V, the buffer tails 2.02 V and Q2 and Q4 1.83 V, some of them for more than a microsecond.

On the 10 us ramp the loop slews upward through the last volt of the ramp. xq4 and xqg1 are then cut off, and n1, which feeds nothing, rose to the supply, 1.5 V above e1.

## Fix

xqcl, a diode from n1 to ca, holds n1 within a VBE of ca. At balance n1 and ca sit at the same voltage, so the diode carries no current and the loop is unchanged. With it, on the IP extracted whole, the 10 us and 1 ms ramps read at most 1.434 V (fast_cold, the buffer tails after the ramp), the bias loop margin 68.8 to 92.5 deg and the start-up overshoot at most 1.135 (`signoff sim signoff/bolsplit.toml ramp startup loop --samples 0`). Row ramp_vce holds the 10 us and 1 ms ramps.

## Faster ramps

The clamp leaves the cause itself, and ramps of 7 us and less still overstress devices. On the IP extracted whole (`signoff sim signoff/bolsplit.toml ramp --samples 0`, and `--at tramp=5u,7u`) the worst device reads 2.74 V on the 100 ns ramp at every corner, 2.24 to 2.74 V on the 1 us ramp, 1.59 to 2.08 V on the 3 us ramp, and at slow 1.726 V on the 5 us ramp and 1.534 V on the 7 us ramp. From 1 us up it is xqka every time, whose base vk lags fb. Row ramp_vce_fast holds the 100 ns, 1 us and 3 us ramps and stays on the pending list.

Three attempts were recorded on the schematics (`signoff sim signoff/bolsplit.toml ramp startup loop dc --schematic --samples 0`):

| Attempt | Circuit | Worst VCE, 100 ns ramp | Other ramps | Other rows |
|---|---|---|---|---|
| 1 | fb precharge: a follower from vcc through 2 kohm onto fb, its base fed by 114 kohm and pulled down by a kill device in parallel with xqf | 2.59 V (slow_hot) | 1.50 V at 10 us | start-up overshoot 3.41 at fast_cold, 1.63 at fast (100 ns) |
| 2 | the n1 clamp, kept | 2.74 V (every corner) | 1.432 V at 10 us and 1 ms | all met |
| 3 | fast start: Q1, Q3, mirror and tail base feeds on a 32 kohm unit (xrb1 1 kohm), xrba at 1.56 times its scaled value with 20 pF across it, a replica of fb with followers onto vbias and vtail and a kill timer, a three-diode fb precharge, diodes from ca and cb to vk with 1 pF from vcc, a second anti-windup follower, the n1 clamp | 1.498 V (slow) | 1.523 V at 300 ns, 1.546 V at 1 us, 1.529 V at 3 us (slow), 1.449 V at 10 us | all met; NF +0.32 dB at typ and +0.29 dB at slow_hot, Q1 +9 % at slow_hot |

Attempt 3 met the 100 ns ramp by 2 mV on the schematics only and missed the ramps between, and it was not carried. Its supply-fed charge on the fb replica was sized on the 100 ns ramp, its timer branch draws 0.12 to 0.16 mA at all times, it adds about 30 pF of MIM and 30 devices, and its replica line no longer cancels the base-current drop exactly.

Scratch runs with ideal sources in place of ptat_bias bound the 100 ns ramp at fast_cold. With vbias and vtail at their final values from 20 ns on, the buffer tails still read 1.70 V, because Q1's base charges through the 5 kohm feed into the 10 pF DC block (52 ns), so colp and with it outp sit high when the supply arrives. With the ideal lines following the cell's own quasi-static values, the tails read 1.75 V with the 5 kohm feed and 1.48 V with 1 kohm. The buffer tails carry 1.424 V at their operating point at fast_cold already. A 100 ns ramp therefore needs both a faster Q1 base feed and a bias that follows the supply within tens of nanoseconds from about 1.8 V up, which is the precharge that the enable of the power-down mode must give as well.
