* bolsplit collector-emitter voltages through a linear supply ramp of tramp, in its package
.include ../circuit/bolsplit.spice
.include package.spice

.param tramp=10u
* gear and the tighter tolerance ride through the self-heating stalls of the hbt model on the ramps
.option method=gear reltol=1e-4
vsup supply 0 pwl 0 0 {tramp} {vdd}
vemf emf 0 dc 0
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load

.control
set num_threads=1
let ramp_end = @vsup[pwl][2]
let tstop = ramp_end + 50u
* step limit of a 3000th of the run
let tmax = tstop/3000
save all nointernals
tran 1n $&tstop 0 $&tmax
print ramp_end > ramp.txt
listing expand > listing.txt
write ramp.raw
.endc
.end
