# A node named gnd is ground in ngspice

The IP's ground pin is called gnd, as in the port table, and the package fixture joins it to package ground (node 0) through the two ground bonds. ngspice treats any node named gnd as node 0, inside a subcircuit too, so the first benches had both ground bonds shorted and the mixer load and pad capacitances returned straight to package ground. The ac bench read the outputs against a ground that could not move.

Every simulation of the project now starts with `set no_auto_gnd`: the signoff configurations put it in `[spice] init`, and the known-answer tests write it into the `.spiceinit` beside their decks. A deck run by hand needs the same line in its `.spiceinit`. Without it the IP still simulates, with its ground tied to the bench's node 0.
