matched 6 db pad at 27 c for the noise figure measure
.include ../../benches/package.spice

vemf emf 0 dc 0 ac 1
xsrc emf src rfsource

* 6.0 db matched pi pad
r1 src 0 150.476
r2 src outp 37.352
r3 outp 0 150.476

* noiseless load, so the figure is the pad's alone
rload outp outn 50 noisy=0
vout outn 0 dc 0

.temp 27
.include ../../benches/source290.inc

.control
set num_threads=1
* pad held at 290 k like the source
let offset = 16.85 - @r1[temp]
alter @r1[dtemp] = offset
alter @r2[dtemp] = offset
alter @r3[dtemp] = offset
noise v(outp,outn) vemf lin 3 2.40g 2.48g
.endc

.include ../../benches/noise_measure.inc
.end
