* bolsplit two-tone at 2.432 and 2.448 GHz, ptone dBm of available power a tone
.include ../circuit/bolsplit.spice
.include package.spice

* the run starts from the operating point, so the bias needs no microseconds to settle.
* its supply current is printed to be held against the dc bench's.
vsup supply 0 dc {vdd}
* peak emf of ptone dBm available from 50 ohm, with ptone set by the run
.param vtone = {sqrt(0.4)*10**(ptone/20)}
vtone1 emf tone2 dc 0 sin 0 {vtone} 2.432g 50n
vtone2 tone2 0 dc 0 sin 0 {vtone} 2.448g 50n
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load

* klu, since the sparse solver's pivot order at typ made the run over ten times slower
.option klu

.control
set num_threads=1
op
let isupply_ma = -i(vsup)*1e3
print isupply_ma
save v(outp) v(outn)
* two periods of the 16 MHz beat after 150 ns of tones
tran 2.5p 0.325u 0.2u 2.5p
linearize v(outp) v(outn)
write twotone.raw
.endc
.end
