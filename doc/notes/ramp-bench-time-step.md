# Time step stalls on the supply ramps of the whole amplifier

The dc and startup benches ramp the supply of the whole amplifier. ngspice stopped several of their runs with a time step too small, each time in a core transistor (Q1 or Q2) and with a warning from the self-heating model ("the temperature limiting function received NaN"). The dc bench failed in 1 to 10 of its 30 mismatch samples at some corners with a 1 us ramp and a 100 ns step limit. With the ramp at 10 us, gear integration and a 10 ns step limit it runs at every corner and every sample of the full signoff run.

The startup bench stopped on the 1 ms ramp at slow_hot (0.85 ms into the ramp) and at the fast corner (0.65 ms), where ptat_bias overshot while the supply passed 1.8 to 2.2 V, and a 10 ns step limit took about 4 CPU-minutes a corner, over the 3 CPU-minute budget of a bench. Once the overshoot was removed from ptat_bias, gear with reltol=1e-4 and a step limit of a 3000th of the run completed all fifteen runs, at 108 to 143 CPU-seconds a corner for the three ramps together.
