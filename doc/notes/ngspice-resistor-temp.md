# Resistor temp parameter and noise temperature

In ngspice-45 the instance parameter temp on a plain resistor does not set its noise temperature to that value. A bare 300 ohm resistor with temp=16.85 gave a noise temperature of 317 K (0 C gave 300.15 K, 27 C gave 327.15 K), and the result did not change with .temp at -40 C or 85 C. A source resistor written this way is about 9 % noisier than the 290 K reference, which adds roughly 0.2 dB to a 3 dB noise figure read as input noise over 4kT0R.

The characterisation decks set the source resistor with dtemp instead, as 290 K less the circuit temperature (dtemp=-10.15 at 27 C). A bare-resistor calibration run in every deck must give a noise factor of 1 within 1e-4, or the run fails. Note that dtemp is relative to the circuit temperature, so a source at 290 K needs a different dtemp at every corner temperature.
