# Mixer load coupling in the bench fixture

The mixer load returns its 1 kohm through a coupling capacitor, since the mixer's bases draw no DC from the buffer. With 1 nF there the outputs settled with a time constant of 1 us, and the first tran run, with an ideal stand-in for ptat_bias, still showed a drift of 0.5 mV peak to peak in its quiet interval 3 us after the ramp, at the typical corner. The capacitor is now 20 pF (20 ns), which is still a short circuit at 2.44 GHz.

The 1 kohm also added its own thermal noise to the noise figure, although it stands for the mixer's input. It is marked noisy=0, so the noise figure is that of the LNA alone.
