# A mismatch sample without an operating point

At the skew_hot crossing (hbt wcs, res and cap bcs, 2.25 V, 85 C) sample 29 of the ac bench printed nothing. Dynamic and true gmin stepping failed, source stepping failed, and the transient operating point stopped with a time step too small after about 9 CPU-minutes. The kit's HBT model reported that its temperature limiting function received NaN during the Newton iterations.

The circuit has a good solution there. The same sample run as a 10 us supply ramp with gear integration settled at vbias 847.24 mV with 12.9 mA from the supply, and an operating point with `.option klu`, or with `.option noopiter`, converged to the same node voltages within a microvolt. So the solver lost the point; no loop was saturated. The state was close to the edge of two loops, though: side a's cascode in ptat_bias had its base 0.21 V above its collector, the comparator ran at zero collector-base voltage, and Q2 and Q4 had their collector-base junctions 0.16 V forward.

Every run of the ac bench needs gmin stepping from the zero start. After the core was changed to equal branch currents with the junction balance dummies, all 30 samples at skew_hot converged with the default solver, four of them by true gmin stepping. Sample 29 stays in the rows imbalance_skew and phase_skew, which fail if it gives no value.
