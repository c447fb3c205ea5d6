* schematic of a top that holds the core and the followers of tian_mirror.spice

.subckt top rfin vcc gnd
xc rfin vbias vcc gnd core
xf vbias vtail vcc gnd followers
.ends top
