# Length of a folded rppd

The first LVS run of lna_core found the replica's base resistors longer in the layout than in the schematic: 317.98 um against 314.8 um for xrb1r, and 1241.6 um against 1228.5 um for xrbr. Both are drawn with the rppd PCell's own bends, 7 and 29, because a straight stripe of up to 1.2 mm does not fit the core. The PCell's l is the length of one stripe, and the kit's model adds the bends itself, as (b + 1) l + b (2 weff / 1.85 + ps). Without b in the schematic, LVS compares the schematic's length with the centre line of the drawn resistor, which is longer by the corners.

The schematic now gives the PCell's values, l = 38.715 um with b = 7 and l = 40.245 um with b = 29, with the default ps of 0.18 um. The model's length is unchanged within 0.01 %, and LVS matches.
