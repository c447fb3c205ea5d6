# Buffer-tail fault on the drawn buffer

Once the top cell was the one listed cell, every row of `signoff/bolsplit.toml` ran on the IP extracted whole, and the fault `buffer_tail_resistor` stopped being caught: the model bench exited with "element q1: 0 npn13G2 with collector xcore_xcore_c1" at all six corners, and a crash is no catch.

The patch lengthened the tail's emitter resistor from 1.274 to 5.9 um in the schematic. The buffer's script draws each resistor at its schematic length, and the longer one ran into the tail base resistor: the patched buffer failed DRC and LVS (`signoff run signoff/ef_buffer.toml --only drc,lvs` on the patched copy), so the extracted netlist lost the schematic's net names, which the model bench finds its transistors by.

The patch now narrows the resistor from 4 to 1 um at the same length, which is the same 400 ohm, in the schematic and in the script's route table, whose current at fast it sets to the 0.49 mA that the patched buffer carries. The script places each tail resistor about its centre line, so either width fits. On the patched copy the buffer passes DRC and LVS, ic_tail_ma reads 0.373 mA at typ and 0.481 mA at fast, and the row iip3 reads -11.6 dBm at typ and -14.4 dBm at slow, under its -12 dBm (`signoff sim signoff/bolsplit.toml dc --corner typ,fast` and `model --corner typ`, `--corner slow`).
