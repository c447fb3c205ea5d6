output pair whose phase runs from 185.9 to 174.1 degrees across the band
.include ../../benches/package.spice

vemf emf 0 dc 0 ac 1
xsrc emf src rfsource
rterm src 0 100

vgnd gnd 0 dc 0 ac 0.3 20
* outp through a matched line one period long at 2.44 ghz
vdrive drive gnd dc 0 ac 2 180
rdrive drive line 50
tline line gnd outp gnd z0=50 td=409.836p
rend outp gnd 50
vn outn gnd dc 0 ac 1 0

.control
set num_threads=1
ac lin 3 2.40g 2.48g
.endc

.include ../../benches/ac_measure.inc
.end
