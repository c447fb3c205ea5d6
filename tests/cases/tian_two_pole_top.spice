* schematic of a top that holds the loop of tian_two_pole.spice

.subckt loop_top gnd
x1 gnd two_pole
.ends loop_top
