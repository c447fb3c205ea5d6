* bolsplit supply rejection at 2.44 GHz, differential gain over the differential output per volt on the supply pin
.include ../circuit/bolsplit.spice
.include package.spice

vsup supply 0 dc {vdd} ac 0
vemf emf 0 dc 0 ac 1
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let gsig = abs(v(outp)-v(outn))/0.5
alter vemf ac = 0
alter vsup ac = 1
ac lin 1 2.44g 2.44g
let gsup = abs(v(outp)-v(outn))/abs(v(vcc)-v(gnd))
let psrr = db(ac1.gsig/gsup)
echo "psrr_db = $&psrr"
.endc
.end
