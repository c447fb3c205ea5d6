# Supply ramps stopped the transient at the hot corners

With a 100 ns supply ramp, transients at slow_hot and fast stopped with "timestep too small" about 40 ns into the ramp, near 0.9 V of supply. With a 1 ms ramp the fast corner stopped the same way near 1.8 V, where the cell overshoots (see the note on the low-supply overshoot). Solver options (gear integration, reltol, cshunt, rshunt, gmin, KLU) did not help, and switching off self-heating did not help either.

The block check had limited the time step to 20 ns on the 100 ns ramp and to 0.55 us on the 1 ms ramp. With the step limited to 5 ns on the 100 ns ramp and to 10 ns on the 1 ms ramp, every corner completes and settles within 4.6 us of the end of the ramp. A start-up bench needs the same limits.

During the rework of the cell (see the notes on the low-supply and ramp overshoot), one version still stopped the 1 ms run at the fast corner, at the start-up snap near 1.97 V and in core transistor xq1_01. A scratch run through that snap stopped under gear with a 53 ns step limit, and completed with reltol=1e-4 added or with a 5 ns step limit. The start-up bench now uses gear with reltol=1e-4 and a step limit of a 3000th of the run. With the final cell all three ramps complete at every corner in 108 to 143 CPU-seconds a corner (`/usr/bin/time signoff sim signoff/bolsplit.toml startup --corner CORNER -j 2`, extracted lna_core).
