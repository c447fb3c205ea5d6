* bolsplit transient: supply ramp, quiet interval, then a -40 dbm tone at 2.44 ghz
.include ../circuit/lna_core.spice
.include ../circuit/bolsplit.spice
.include package.spice

* -40 dbm available from 50 ohm is 6.3246 mv peak emf, from 1.0 us
vsup supply 0 pwl 0 0 0.3u {vdd}
vemf emf 0 dc 0 sin 0 6.3246m 2.44g 1.0u
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load
.include source290.inc

.control
set num_threads=1
save v(outp) v(outn) v(gnd) v(vcc) v(emf)
* 20 ps steps all through, so a self-oscillation in the quiet interval is resolved
tran 5p 1.1u 0.7u 20p
linearize v(outp) v(outn) v(gnd) v(vcc) v(emf)
write tran.raw
.endc
.end
