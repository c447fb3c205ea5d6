# Bias spread under mismatch

With every block drawn and the IP extracted whole, the project row bias_mismatch (sigma over mean of the Q1 current over the dc bench's 30 mismatch samples at typ, at most 0.03) read 0.0307 in one run and 0.0339 in the CI run of the same design, which failed. The schematic read 0.0256. A 30-sample sigma has about 13 % of statistical spread of its own, so the design sat at the limit rather than under it.

The kit's npn13G2 mismatch is 10 % of emitter area an instance, whatever its Nx, which is 2.6 mV of VBE an instance at 27 C. Q1's current copies the side-a units of ptat_bias through the line rep, so it carries the VBE mismatch between the two ensembles directly, and the error of the PTAT current three times over, because rep carries VT plus 80 mV of side-a degeneration against Q1's VT plus 8 mV. A linear split on the schematic's operating point (each group of like devices shifted by its area or sheet parameter, by central differences, outside the project's benches) put 49 % of the variance on side a, 14 % on side b, 12 % on Q1, 7 % on the comparator's single tail unit, 6 % on the comparator pair, 4 % on the load segments and 3 % on the replica unit. Seeded mismatch runs of the same operating point with side a alone varied read 1.8 % of the 2.8 % that all devices give (300 samples each), so side a binds more than the linear split shows.

Side a and side b went from 32 to 64 units each. Side a keeps its density and its unit resistor, side b goes to 1/2048 density on one 53 kohm resistor, and the loads go to 128:1 (eight 15.54 kohm segments in parallel against sixteen in series). Side a's supply current doubles, which adds 0.6 mW at typ. The doubled base current of the cascode xqka pulled the cascode bases 50 mV lower at typ and 150 mV lower at slow_hot, so xrk went from five to four 30 kohm stripes, which puts vk back within 3 mV of its former level at typ. The comparator's tail and its replica as four and two units instead of one each took the 300-sample spread only from 1.80 % to 1.71 %, and were left out.

| Run | Before | After |
|---|---|---|
| bias_mismatch, schematic, 30 samples (`signoff sim signoff/bolsplit.toml dc --corner typ --samples 30 --schematic`) | 0.0256 | 0.0163 |
| bias_mismatch, IP extracted whole, 30 samples (`signoff sim signoff/bolsplit.toml dc --corner typ --samples 30`) | 0.0307 | 0.0185 |
| power at typ, schematic (dc bench, mW) | 26.54 | 27.16 |
| bias loop margin, IP extracted whole, lowest of typ, slow, slow_hot, fast and fast_cold (`signoff sim signoff/bolsplit.toml loop`, deg) | 67.6 (slow_hot) | 69.9 (slow_hot) |
| lowest VCB of any npn13G2 at typ and slow_hot, schematic (dc bench, vcb_min_v, V) | -0.236, -0.272 | -0.264, -0.376 |

The lowest VCB is that of the side-a units, whose collectors sit one VBE of xqka below vk while their bases are on rep. At 85 C the model's base-collector saturation currents give under 10 pA at a forward bias of 0.38 V, against the unit's 7.9 uA.

The doubled array makes ptat_bias 54 um taller (41,049 um2 against 28,969 um2), and the IP 176,620 um2.
