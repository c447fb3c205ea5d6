# Outputs 54 mV apart at idle

With Q1 at 32 units and Q3 at 26 units on the same base line, the two cascodes carried 3.89 and 3.22 mA into equal 80-ohm loads, and outp sat 54 mV below outn at the typical corner. The mixer takes that as an input offset of its RF pair.

Q3 is now 32 units, the same as Q1, so both branches carry the same current at the same density, and C4 equals C2. The current ratio then still moved by about 1.5 % (4.7 mV at typ, 5.3 mV at fast_cold), because Q1's emitters return through the series resistance of L1 in the package fixture (0.38 ohm at 3.9 mA) and Q3's through the two ground bonds, which carry the rest of the chip current. Q3's emitter units are 72 ohm in place of 64 ohm, which adds that drop back. The currents and resistors scale together with temperature and sheet resistance, so one value holds at every corner.

A scratch copy of the dc bench (`signoff sim` at typ, slow_hot, fast_cold and the skew_hot crossing, schematic with estimated wire loads) then read offsets of 0.11, -0.17, 0.44 and 0.55 mV. The dc bench now prints offset_mv and cm_v, and the project row offset holds the offset within 5 mV at every corner.

Under mismatch the offset is set by the devices rather than by the returns. The dc bench's 30 mismatch samples at typ on the IP extracted whole (`signoff sim signoff/bolsplit.toml dc --corner typ --samples 30`) read offset_mv with a sigma of 8.02 mV, from -15.8 to 18.7 mV, against 0.02 mV without mismatch. By hand, the 32 units of Q1 against the 32 of Q3 (2.6 mV of VBE an instance) move the branch currents by 1.9 % sigma, about 6 mV across the 80-ohm loads, and the two single followers add about 3.7 mV, which together give about 7 mV. Neither Q1 nor Q3 can grow without changing the input match, so a mixer that needs a smaller offset takes the outputs through coupling capacitors.
