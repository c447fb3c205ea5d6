# Wide-line space in the core and TopVia2 rows in the IP

Three of the kit's rules were broken in the drawn core and the IP drawn whole, and the DRC of `signoff run`, which runs the kit's KLayout decks, passed them. The kit's `run_drc.py` (full deck, density off) on the same GDS passes them too.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M2.e, space 0.24 um beside a line wider than 0.39 um | Q2 and Q4, `layout/lna_core.py` | the Metal2 collector strap began 0.23 um above the npn13G2 cell's own Metal2, over a run of 18.5 um | the strap begins at YB + 1.05, 0.28 um clear |
| TV2.c and TV2.d, TopMetal1 and TopMetal2 around each TopVia2 | the four 3 um supply drops, `layout/bolsplit.py` | `topvia2` counted floor((w - 1.0) / 1.96) + 1 cuts, a second row in a 3 um strip that ran 0.36 um past it: 32 cuts out of TopMetal1, 4 of them out of TopMetal2 at the top of the gnd strap | floor((w - 1.9) / 1.96) + 1, which keeps 0.5 um round the last cut |

A 3 um drop now has one row of cuts, four on each 8 um strap: 40 mA at 10 mA a cut, for the 14.25 mA of the supply at fast.

After the fix a KLayout region scan (a scratch script, not in the project) of Mn.e and Mn.f space and of every via level's cover and enclosure finds nothing in lna_core, ptat_bias, ef_buffer or bolsplit; before it, it found the two M2.e places and the 32 TopVia2 cuts. `signoff run` of `signoff/lna_core.toml` and `signoff/bolsplit_drawn.toml` pass on the fixed layout.
