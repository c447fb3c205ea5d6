# First transistor two-tone

One two-tone of the whole amplifier in its package was run by hand at the typical and the slow corner, as an early check of the IIP3 budget before the model exists. The command was

    signoff sim tools/twotone.toml twotone --corner slow --samples 0

and the same with `--corner typ`, from the project's root, on the circuit of the first full `signoff run` (ptat_bias, ef_buffer, bcd_core and cascode_mirror as committed with this note). The deck is `benches/twotone.spice`: two tones of -30 dBm available power each at 2.432 and 2.448 GHz, a fixed step of 2.5 ps, and the output taken over two periods of the 16 MHz beat after 150 ns of tones. `bolsplit.twotone` takes the IIP3 from the lower of the two third-order products. Each run took about 4.5 CPU-minutes.

| Corner | Supply current (mA) | Tones at the output (dBV) | Products at 2.416 and 2.464 GHz (dBV) | IIP3, lower side (dBm) | IIP3, upper side (dBm) |
|---|---|---|---|---|---|
| typ (27 C, 2.5 V) | 10.04 | -19.08, -19.14 | -71.05, -71.62 | -4.0 | -3.8 |
| slow (-40 C, 2.25 V) | 6.95 | -19.56, -19.62 | -66.53, -67.03 | -6.5 | -6.3 |

A second run at the slow corner with -36 dBm a tone (the tone amplitudes of the deck set to 10.024 mV and `--pin -36` in `tools/twotone.toml`, not committed) gave tones of -25.48 and -25.54 dBV and products of -85.18 and -85.65 dBV. The products fell by 18.7 dB for 6 dB less input, close to the third-order slope, and the IIP3 read -6.1 dBm, so the -30 dBm run is not compressed.

The plan put the whole amplifier at about -9 dBm at -40 C, from -6.8 dBm for Q1 alone, -3.5 dBm for the conversion and 0 dBm for the followers. The run reads 2.5 dB better than that, and 5.5 dB above the limit of -12 dBm. It reads above -11 dBm, so the terms were not separated here. The iip3 row itself is judged on the model, which is not built yet, and `make twotone` is still to come.
