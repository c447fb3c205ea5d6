* bolsplit start-up on a linear supply ramp of tramp, without the package inductors
.include ../circuit/bolsplit.spice

.param tramp=10u
* gear and the tighter tolerance ride through the self-heating stalls of the hbt model on the ramps
.option method=gear reltol=1e-4
vsup vcc 0 pwl 0 0 {tramp} {vdd}
rin rfin 0 50
rem emitter 0 0.4
xdut rfin emitter outp outn vcc 0 bolsplit
cop outp 0 150f
con outn 0 150f

.control
set num_threads=1
let ramp_end = @vsup[pwl][2]
let tstop = ramp_end + 60u
* step limit of a 3000th of the run
let tmax = tstop/3000
tran 1n $&tstop 0 $&tmax
let icc = -i(vsup)
wrdata startup.txt icc
print ramp_end > ramp.txt
.endc
.end
