* bolsplit transient: supply ramp, quiet interval, then a -40 dBm tone at 2.44 GHz
.include ../circuit/bolsplit.spice
.include package.spice

* -40 dBm available from 50 ohm is 6.3246 mV peak emf, starting at 9.42 us
vsup supply 0 pwl 0 0 0.3u {vdd}
vemf emf 0 dc 0 sin 0 6.3246m 2.44g 9.42u
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load
.include source290.inc

* a breakpoint every 50 ps from 9.28 us caps the step where the bench looks, so a
* self-oscillation in the quiet interval is resolved while the bias settles in large steps
vfine fine 0 dc 0 pulse 0 1 9.28u 50p 50p 50p 200p
rfine fine 0 1k

.control
set num_threads=1
save v(outp) v(outn) v(gnd) v(vcc) v(emf)
tran 5p 9.52u 9.28u 10n
linearize v(outp) v(outn) v(gnd) v(vcc) v(emf)
write tran.raw
.endc
.end
