# Loop bench linearised a wrong operating point

The first loop bench ran an operating point and then the two AC runs of Tian's probe. At the typical corner the operating point converged to a second solution with vbias at 0.67 V instead of 0.83 V, where the loop gain is only 12 dB. At other corners the plain Newton start failed and ngspice fell back to a transient operating point, which also stopped.

The bench now ramps the supply in a transient first, lets the cell start, and passes every node voltage at the end of it to the operating point as `.nodeset`. It fails when the operating point lands more than 5 mV away from the settled vbias, and it retries with gmin stepping and then KLU before it gives up.
