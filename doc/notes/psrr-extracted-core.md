# Supply rejection on the extracted core

The psrr bench reads 25.0 dB at typ with lna_core from its schematic and 20.4 dB with lna_core extracted (`signoff sim signoff/bolsplit.toml psrr --corner typ --samples 0`, with and without `--schematic`). At slow and slow_hot the extracted core reads 19.7 and 19.5 dB, under the stretch goal of 20 dB; the row gates nothing.

The layout adds no devices and no wire resistance, so the loss is in the wiring capacitance. Scratch copies of the extracted netlist, each given to `signoff sim` through `extracted` in a scratch configuration, all at typ:

| Change to the wiring capacitance | psrr (dB) |
|---|---|
| none | 20.4 |
| every capacitor scaled by 0.51 | 22.4 |
| every capacitor scaled by 2 | 17.2 |
| couplings between signal nets removed, capacitance to gnd kept | 21.7 |
| b1 to gnd removed (111 fF) | 23.0 |
| rfin to gnd removed (13 fF) | 20.7 |
| tripled on rfin, b1 and sn | 15.0 |
| tripled on the core nets (c1, e2, e4, b, b3, vl, colp, coln) | 18.8 |
| tripled on the mirror nets and vcasc | 20.3 |
| removed singly on e4, c1, b3, vl, vcasc, b or colp | 20.4 |

The cause is ground bounce. Above the resonance of the supply bondwire with the decoupling, the supply ripple drives a current set by the bondwires, and the chip ground moves against the package ground by about the ratio of the ground bonds to the supply bond (0.15 nH to 1.15 nH). The source and L1 are returned to the package ground, so any capacitance from the input to the chip ground injects that movement into Q1's base, and the amplifier gains it like a signal. The bottom plates of the input DC block on b1 (111 fF) carry most of it; the pad capacitance of the fixture does the same on rfin. Flipping the DC block only moves the same capacitance to rfin, which costs about the same (0.02 dB a femtofarad on either node in the runs above).

Open: a smaller DC block (it is 10 pF, 6.5 ohm at 2.44 GHz) would shed part of the 111 fF, at the cost of retuning C1 and L0. It is not done.
