.include bcd_core.spice
.include cascode_mirror.spice

.subckt lna_core rfin emitter colp coln vbias vcc gnd
xcore rfin emitter colp coln vbias vcasc vcc gnd bcd_core
xmirror vbias vcasc vcc gnd cascode_mirror
.ends lna_core
