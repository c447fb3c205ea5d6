.param l0=2.9n l1=0.75n
.param wq=6.2831853*2.44g/30

* 50 ohm source
* each bench holds rs at 290 K by setting its dtemp to 16.85 less the run temperature,
* because ngspice takes the instance parameter temp as an offset
.subckt rfsource emf src
rs emf src 50
.ends rfsource

* bondwires with a q of 30 at 2.44 GHz
.subckt package src rfin emitter supply vcc gnd
lin src lin1 {l0}
rlin lin1 rfin {wq*l0}
lem emitter lem1 {l1}
rlem lem1 0 {wq*l1}
lvcc supply lvcc1 1n
rlvcc lvcc1 vcc {wq*1n}
lgnda gnd lgnda1 0.3n
rlgnda lgnda1 0 {wq*0.3n}
lgndb gnd lgndb1 0.3n
rlgndb lgndb1 0 {wq*0.3n}
* pads
cprf rfin gnd 100f
cpem emitter gnd 100f
cpvcc vcc gnd 100f
.ends package

* mixer input, 150 fF and 1 kohm a side to the ip ground
* the 1 kohm is ac coupled because the mixer bases draw no dc from the buffer.
* it is noiseless because its noise belongs to the mixer, not to the lna noise figure.
.subckt mixer_load outp outn gnd
cmp outp gnd 150f
rmp outp rmp1 1k noisy=0
cbp rmp1 gnd 20p
cmn outn gnd 150f
rmn outn rmn1 1k noisy=0
cbn rmn1 gnd 20p
.ends mixer_load
