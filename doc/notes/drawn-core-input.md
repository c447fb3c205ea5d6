# Input and stability on the extracted core

The first extraction of lna_core took the noise figure at typ from 2.40 to 2.82 dB, S11 from -15.6 to -13.2 dB, and Rollett K below zero near 12.6 GHz, where the input reflection reached 1.00005. The wiring adds 205 fF to gnd on b1 (mostly the bottom plates of the input DC block), 138 fF on the emitter net and 39 fF of coupling from b1 to b3, the base of Q3, which had no AC ground of its own.

Lumped capacitors added to a scratch copy of the schematic reproduced the noise figure and the match but not the instability. Moving couplings of the extracted netlist to ground one at a time, and adding or removing capacitance on single nets (the netlist given to `signoff sim` through `extracted` in a scratch configuration), showed that the emitter's capacitance sets it: 100 fF taken off the emitter net gave K above 700, and an RC snubber on the emitter made it worse. A larger input snubber (150 fF) cured it but cost 0.1 dB of noise figure.

The extra input capacitance had also moved the match away from C1's planned value, so C1 and L0 were swept on the extracted netlist. C1 of 0.39 pF (16 um, down from 1.1 pF) with L0 of 2.9 nH gave 1.84 dB and -14.4 dB at typ, 2.62 dB and -15.9 dB at slow_hot, and K above 300 at every corner with the original snubber. A 1 pF MIM now holds b3 at AC ground, which took the imbalance on the extracted core from 0.21 to 0.03 dB at typ. L0 of 2.9 nH is a condition of the datasheet.
