* bolsplit ac, gain, input match and balance over the band
.include ../circuit/bolsplit.spice
.include package.spice

vsup supply 0 dc {vdd}
vemf emf 0 dc 0 ac 1
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load
.include source290.inc

.control
set num_threads=1
ac lin 3 2.40g 2.48g
.endc
.include ac_measure.inc
.end
