* bolsplit idle state after a supply ramp: power, collector-emitter voltages, branch currents
.include ../circuit/bolsplit.spice
.include package.spice

vsup supply 0 pwl 0 0 10u {vdd}
.option savecurrents
* gear, the 10 us ramp and 10 ns steps ride through the self-heating stalls of the hbt model
.option method=gear
vemf emf 0 dc 0
xsrc emf src rfsource
xpkg src rfin emitter supply vcc gnd package
xdut rfin emitter outp outn vcc gnd bolsplit
xload outp outn gnd mixer_load

.control
set num_threads=1
set width=1000
* the last microsecond alone is kept, which is all that the measures and the operating point read
tran 10n 40u 39u 10n
meas tran isupply avg i(vsup) from=39u to=40u
meas tran vsupply avg v(supply) from=39u to=40u
let outp_gnd = v(outp) - v(gnd)
let outn_gnd = v(outn) - v(gnd)
meas tran voutp avg outp_gnd from=39u to=40u
meas tran voutn avg outn_gnd from=39u to=40u
let power_mw = -isupply*vsupply*1e3
let offset_mv = (voutp - voutn)*1e3
let cm_v = (voutp + voutn)/2
print power_mw
print offset_mv
print cm_v
listing expand > listing.txt

write dc.raw
.endc
.end
