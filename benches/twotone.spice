* bolsplit two-tone, -30 dbm a tone at 2.432 and 2.448 ghz
.include ../circuit/lna_core.spice
.include ../circuit/bolsplit.spice
.include package.spice

* -30 dbm available from 50 ohm is 20 mv peak emf a tone
vsup supply 0 pwl 0 0 0.3u {vdd}
vtone1 emf tone2 dc 0 sin 0 20m 2.432g 0.8u
vtone2 tone2 0 dc 0 sin 0 20m 2.448g 0.8u
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load

.control
set num_threads=1
save v(outp) v(outn)
* two periods of the 16 mhz beat after 0.2 us of settling
tran 2.5p 1.125u 1.0u 2.5p
linearize v(outp) v(outn)
write twotone.raw
.endc
.end
