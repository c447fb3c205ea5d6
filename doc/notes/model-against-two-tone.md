# Model against the transistor two-tone

The model bench of `signoff run signoff/bolsplit.toml` and the record of `make twotone` (`doc/twotone.md`) were run on the same circuits and layout. IIP3 at the lower product, in dBm:

| Corner | Model | Transistors, -30 dBm a tone | Transistors, -36 dBm a tone | Model with the difference tone at DC |
|---|---|---|---|---|
| typ | -4.56 | -4.85 | -4.60 | -4.21 |
| slow | -6.98 | -7.47 | -7.07 | -6.56 |
| slow_hot | -3.12 | -4.21 | -3.98 | -2.65 |
| fast | -2.80 | -2.86 | -2.64 | -2.58 |
| fast_cold | -6.53 | -6.62 | -6.25 | -6.38 |

The model is a third-order series, so it is the small-signal limit of the two-tone. The transistors read 0.2 to 0.5 dB higher at -36 dBm than at -30 dBm, where the products fell 3.07 to 3.11 dB for each dB of input. Against the -36 dBm runs the model is within 0.3 dB at four corners.

The exception is slow_hot, 1.09 dB above the -30 dBm run and 0.86 dB above the -36 dBm run. There the transistors' lower and upper products differ by 0.7 dB (-4.21 and -3.49 dBm), while the model's differ by 0.15 dB (-3.12 and -3.27 dBm), and the model's upper side lies within 0.2 dB of the transistors'. An asymmetry of that size needs a second-order response whose phase differs between the difference tones of the two sides, which the model takes from the ac runs at 16 MHz alone. The model carries no nonlinearity but the collector currents, so a product that passes through the power dissipated in the transistors and their thermal nodes (hottest at slow_hot) is outside it. That cause is a reading of the figures, and no run has isolated it yet. At slow_hot the model errs on the optimistic side by about 1 dB, with 8 dB of margin to the limit of -12 dBm.

With the second-order currents terminated at 1 kHz, as a fit on single tones sees them, the model reads 0.15 to 0.47 dB higher than with the terminations at 16 MHz and 4.864 GHz. The design review had estimated 3.4 dB for the plan. On this design point the step is small, because the share of Q1's second-order current fed back to its own base-emitter voltage changes little between DC and 16 MHz (0.15 and 0.25 at typ, `make model CORNER=typ`).
