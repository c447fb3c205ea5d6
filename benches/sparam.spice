* bolsplit s-parameters 0.1 to 20 GHz, single-ended input, both outputs
.include ../circuit/bolsplit.spice
.include package.spice

vsup supply 0 dc {vdd}
vp1 src 0 dc 0 ac 1 portnum 1 z0 50
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load
* outputs reach their ports through dc blocks, referred to the ip ground
cbp outp p2 1u
vp2 p2 gnd dc 0 ac 0 portnum 2 z0 50
cbn outn p3 1u
vp3 p3 gnd dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
sp dec 40 0.1g 25g
wrdata sparam.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
