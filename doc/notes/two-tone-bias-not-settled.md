# Two-tone started before the bias settled

The first two-tone deck ramped the supply over 0.3 us and took the tones from 1.0 us. At the slow corner ptat_bias is still settling then (the quiet-interval check of the tran bench shows 15 to 19 mV of drift at the outputs between 1 and 3 us), so the gain was 3 dB low and the run read an IIP3 of -8.6 dBm at -40 C, against -6.5 dBm once settled. A fixed step of 2.5 ps over the several microseconds that the cell needs would cost about an hour a corner.

The deck now starts from the operating point with the supply at its full value, and prints the supply current of that point. At the typical and slow corners it equals the supply current that the dc bench reads after its ramp (10.04 and 6.95 mA), so the operating point is the started state.
