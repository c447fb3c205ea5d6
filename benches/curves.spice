* bolsplit curves for the datasheet, gain, match and balance from 1 to 6 GHz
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
set units=radians
* 10 MHz steps, so 2.44 GHz is point 144
ac lin 501 1g 6g
let vp = v(outp) - v(gnd)
let vn = v(outn) - v(gnd)
let gain = db((vp - vn) / (v(emf) / 2))
let reflection = db(2 * v(src) / v(emf) - 1)
let imbalance = db(vp / vn)
let phase = 180 + ph(-vp / vn) * 180 / pi
wrdata curves_ac.txt gain reflection imbalance phase
let imbalance_db = abs(imbalance[144])
let phase_deg = phase[144]
print imbalance_db
print phase_deg
noise v(outp,outn) vemf lin 101 1.5g 3.5g
setplot previous
let nf = 10 * log10(inoise_spectrum^2 / (4 * boltz * 290 * 50))
wrdata curves_noise.txt nf
.endc
.end
