# Model against the transistor two-tone

The model bench of `signoff run signoff/bolsplit.toml` and the record of `make twotone` (`doc/twotone.md`) were run on the same circuits and layout. IIP3 at the lower product, in dBm:

| Corner | Model | Transistors, -30 dBm a tone | Transistors, -36 dBm a tone | Model with the difference tone at DC |
|---|---|---|---|---|
| typ | -4.70 | -4.84 | -4.59 | -4.43 |
| slow | -7.08 | -7.51 | -7.09 | -6.74 |
| slow_hot | -3.31 | -4.04 | -3.89 | -2.92 |
| fast | -2.95 | -2.74 | -2.56 | -2.82 |
| fast_cold | -6.57 | -6.58 | -6.18 | -6.49 |

The model column is from the CI run of `signoff run signoff/bolsplit.toml` on the IP extracted whole, and the transistor columns from `make twotone` on the same commit (`doc/twotone.md`).

The model is a third-order series, so it is the small-signal limit of the two-tone. The transistors read 0.15 to 0.42 dB higher at -36 dBm than at -30 dBm, where the products fell 3.04 to 3.12 dB for each dB of input. Against the -36 dBm runs the model is within 0.11 dB at typ and slow, and 0.4 dB low at fast and fast_cold.

The exception is slow_hot, 0.73 dB above the -30 dBm run and 0.58 dB above the -36 dBm run. There the transistors' lower and upper products differ by 0.56 dB (-4.04 and -3.48 dBm), while the model's differ by 0.16 dB (-3.31 and -3.47 dBm), and the model's upper side meets the transistors'. An asymmetry of that size needs a second-order response whose phase differs between the difference tones of the two sides, which the model takes from the ac runs at 16 MHz alone. The model carries no nonlinearity but the collector currents, so a product that passes through the power dissipated in the transistors and their thermal nodes (hottest at slow_hot) is outside it. That cause is a reading of the figures, and no run has isolated it yet. At slow_hot the model errs on the optimistic side by about 0.7 dB, with 8 dB of margin to the limit of -12 dBm.

With the second-order currents terminated at 1 kHz, as a fit on single tones sees them, the model reads 0.08 to 0.39 dB higher than with the terminations at 16 MHz and 4.864 GHz. The design review had estimated 3.4 dB for the plan. On this design point the step is small, because the share of Q1's second-order current fed back to its own base-emitter voltage changes little between DC and 16 MHz (0.15 and 0.25 at typ, `make model CORNER=typ`).
