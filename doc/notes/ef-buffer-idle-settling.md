# Idle point read before the mixer coupling settled

The buffer bench first read its idle currents 400 ns after a 100 ns supply ramp. The mixer load couples its 1 kohm through 1 nF, which charges through that 1 kohm with a time constant of 1 us, so the followers were still carrying about 1.7 mA each while the tails carried 1 mA. The follower collector sat 0.36 V low, and the follower VCE read 0.65 V instead of 0.98 V.

The transient now runs for 15 us, over ten time constants, before the idle figures are taken. Its currents agree with the operating point to four digits at every corner.
