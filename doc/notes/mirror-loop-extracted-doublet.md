# Cascode mirror loop margin on the extracted core

On the extracted core the shunt regulator of cascode_mirror read a phase margin of 46 deg at typ and 11 deg at fast_cold, against 71 and 56 deg on the schematic. The loop gain of both showed a pole-zero doublet between 50 and 100 MHz, and the wiring on br (2.5 fF to gnd) turned it into a phase drop of about 200 deg at fast_cold. br is fed from vcasc through the 624 kohm copy of R_B, so above about 10 MHz it was held only by the collector-base capacitance of the replica Q2 against its wiring. Adding 2 pF to vcasc made the margin worse (4 deg), since the doublet lies above the crossover that the pole moves.

A 0.3 pF MIM across the 624 kohm resistor keeps br on vcasc above a few hundred kHz. With it the extracted netlist read 92 deg at fast_cold and 98 deg at typ (scratch configuration, the capacitor added to the extracted netlist), and the schematic carries it as xcbr.
