# Buffer tails with an undecoupled base

The first ef_buffer fed each tied group of eight tail bases from vtail through 20 kohm alone. At 2.44 GHz the output swing reached that high-impedance base node through the tails' collector-base capacitance, so each tail drove a signal current back into its own output and loaded it with roughly 1 mS. The buffer bench gave a voltage gain of 0.73 at the typical corner instead of the expected 0.92.

A 1 pF cap_cmim from each tail base node to gnd holds the base at ac ground, so the tail is again a plain current source with only its junction capacitance on the output. With it the gain rose to 0.92 with Nx=1 followers and to 0.94 to 0.95 over the five corners with the Nx=2 followers now used. The capacitor also filters the noise of the 20 kohm base resistor.
