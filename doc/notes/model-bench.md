# Model bench, first runs

Three faults of the model bench showed in its first runs at typ and slow_hot (`signoff sim signoff/bolsplit.toml model --corner ... --samples 0`), all in the bench and none in the circuit.

| Seen | Cause | Fix |
|---|---|---|
| the buffer alone gave an IIP3 of -24.5 dBm at typ, and a follower's base-emitter voltage read 0.94 of its input | the follower's base was probed at the net of the whole amplifier (colp), which the buffer bench leaves undriven once the buffer's inputs move to their own sources | the buffer's probes are named on the moved netlist, its bias on the unmoved one. The term now reads -0.5 dBm |
| no noise spectrum written | ngspice numbers plots across analyses, so the noise plot after four ac runs is not noise1 | the bench writes the spectrum from the plot before the integrated noise |
| the operating point failed with klu in the buffer bench at slow_hot, and the sparse fall-back took the bench to 3 min 46 s | klu gave up after its default Newton iterations | klu runs with itl1=500 first, and the bench takes about 50 s at typ and under 100 s at slow_hot (both run at once on two cores took 94 s) |
