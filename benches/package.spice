* package, source and mixer load fixtures for the bolsplit benches

.param l0=2.9n l1=0.75n
.param wq=6.2831853*2.44g/30

* 50 ohm source
* held at 290 k by each bench: alter its dtemp to 16.85 less the run temperature,
* since the instance parameter temp is taken as an offset by ngspice
.subckt rfsource emf src
rs emf src 50
.ends rfsource

* bondwires, lumped with q of 30 at 2.44 ghz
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

* mixer input, 150 ff and 1 kohm a side, returned to the ip ground
* the mixer bases draw no dc from the buffer, so the 1 kohm is ac coupled,
* and its noise is the mixer's, so it is left out of the lna noise figure
.subckt mixer_load outp outn gnd
cmp outp gnd 150f
rmp outp rmp1 1k noisy=0
cbp rmp1 gnd 20p
cmn outn gnd 150f
rmn outn rmn1 1k noisy=0
cbn rmn1 gnd 20p
.ends mixer_load
