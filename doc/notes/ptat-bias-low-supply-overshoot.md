# ptat_bias overshoots while the supply passes 1.8 to 2.2 V

Below about 2.2 V at 85 C the cell loses regulation upwards. The cascode of side a saturates first, its collector current drops into the base, and the comparator then reads the cell as too weak and raises vbias. At the fast corner with fixed supplies the core-unit current settles at 325 uA at 1.8 V and 218 uA at 2.0 V, against 165 uA at 2.75 V. At 1.7 V the cell fails low (57 uA), and at 27 C it regulates down to 1.8 V.

On a 1 ms ramp at the fast corner the core-unit current peaks at 636 uA on the way up, with the dummy core collectors held at 1.2 V. It is back within 2 % of its final value 232 us before the end of the ramp, so the start-up time is not affected. Inside the amplifier the core collectors ride on the rising supply, which limits this current, but the block does not yet prevent it. The cure is to let the cell fail low when headroom runs out, for example by letting the side b cascode saturate before the side a cascode. This is not done yet.
