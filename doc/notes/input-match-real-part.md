# Input resistance low with the planned C1

With C1 at 1.9 pF, returned to the foot of RE1, and about 4 mA in Q1, the real part of the input impedance came out at 29 ohm, not 50 ohm, and the ac bench read an S11 of -11.7 dB at the typical corner. The planned value takes Q1's effective transit frequency from C1 alone. The 32 units add their own base charge (about 0.25 pF), and the collector-base capacitance of each unit is multiplied by the voltage gain to Q1's collector, where RE and Q2's emitter give a load of about 70 ohm. Together they add about 1.4 pF of input capacitance referred to gm.

C1 is now 1.1 pF (27 um square), which puts the sum where L1 of 0.75 nH gives 50 ohm, and L0 is 2.3 nH to resonate the input at 2.44 GHz. A sweep of C1 and L0 in a scratch copy of the ac bench (not committed, with an ideal stand-in for ptat_bias) gave an S11 of -19 dB in band at the typical corner before the input snubber was added (see the note on the input's negative resistance).

Once the core was drawn, the wiring on b1 and the emitter moved the match again, and C1 and L0 were retuned on the extracted netlist (see the note on the input of the drawn core).
