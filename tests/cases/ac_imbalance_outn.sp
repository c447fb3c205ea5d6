output pair with outn 1.5 db larger
.include ../../benches/package.spice

vemf emf 0 dc 0 ac 1
xsrc emf src rfsource
rterm src 0 100

* the ground pin moves, so both outputs are taken against it
vgnd gnd 0 dc 0 ac 0.3 20
vp outp gnd dc 0 ac 0.841395 0
vn outn gnd dc 0 ac 1 180

.control
set num_threads=1
ac lin 3 2.40g 2.48g
.endc

.include ../../benches/ac_measure.inc
.end
