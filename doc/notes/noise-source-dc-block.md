# Ideal dc block in a noise source

The first NFmin decks placed a 1 F capacitor in series with the source impedance to block the base bias. The noise factors it gave did not fit the noise-parameter equation, with errors of 0.2 to 0.3 %, while a purely passive test two-port showed the same error against its hand calculation. The admittance of 1 F at 2.44 GHz (about 1.5e10 S) spoiled the conditioning of the small-signal matrix.

The source now uses a 50 fF series capacitor, whose reactance is folded into the series inductor that sets each source reactance. The passive test two-port then agreed with hand calculation to within 1e-5, and the fit residual of every bias point is checked against 1e-3.
