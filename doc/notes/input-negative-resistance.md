# Negative input resistance near 18 GHz

The first sparam run at the typical corner, with an ideal stand-in for ptat_bias, gave |S11| above 1 from 15.8 to 20 GHz, and K of the mixed-mode two-port went negative there. The emitter pad (100 fF) resonates with L1 (0.75 nH) near 18 GHz. Above that frequency Q1's emitter sees a capacitance, which a transistor with current gain turns into a negative resistance at its base.

A snubber of 50 ohm in series with 100 fF from rfin to gnd now loads the input where the resistance turns negative and leaves it nearly untouched at 2.44 GHz. In the full signoff run K stays above 1000 over 0.1 to 20 GHz at every corner. The snubber costs about 0.08 dB of noise figure and moves S11 by about 3 dB, which L0 absorbs.
