# Dummy units of the Q1 and Q3 array

LVS of the first drawn core counted 81 npn13G2 and 88 rppd in the layout against 71 and 78 in the schematic. The ten extra pairs are the dummy units that close the five rows of the Q1 and Q3 array, so the outer units see the same neighbours as the inner ones.

Each dummy has its collector and base on the substrate tie beside it and its emitter on its own resistor to gnd, as a drawn unit with no current. bcd_core now lists them as xqdum_01 to xqdum_10 and xredum_01 to xredum_10 in a group of their own, and LVS matches.
