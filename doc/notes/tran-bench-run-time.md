# Transient bench over its CPU budget

The tran bench took 279 CPU-seconds at typ and up to 6 CPU-minutes at slow_hot. About 90 % of it was the 0.45 us window from 9.15 us on, where breakpoints every 50 ps cap the step for the quiet interval and the tone. A wider breakpoint spacing of 100 ps read the source EMF 2.4 % low after interpolation, so the spacing stays. The window is now 0.24 us long: fine steps from 9.28 us, the quiet interval judged from 9.3 to 9.4 us, and the tone from 9.42 us with the last 50 ns taken for the gain. The maximum step before the window went from 1 ns to 10 ns. At typ the gain read 20.81 dB in both versions of a scratch copy, and slow_hot took 164 CPU-seconds.
