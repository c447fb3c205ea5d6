.subckt cascode_mirror vbias vcasc vcc gnd

* q1 replica unit on vbias
xq1r c1r b1r e1r gnd npn13G2 Nx=1
xre1r e1r gnd gnd rppd w=4u l=0.72u
* 160 kohm unit base feed
* folded in 8 stripes of length l
xrb1r vbias b1r gnd rppd w=0.5u l=38.715u b=7

* q2 replica at 125 uA
xq2r vcasc br e2r gnd npn13G2 Nx=1
* 1.63 kohm stands for the re drop of q2 plus the vbe lost at a third of its density,
* and 50 mV more splits the headroom at 2.25 V and 85 C evenly between q1 and q2
xre2r e2r c1r gnd rppd w=1u l=6.09u
* 624 kohm is xrb times 62.4, the ratio of the q2 and q4 base currents to the replica's.
* node b then sits where the replica base does.
* folded in 30 stripes
xrbr vcasc br gnd rppd w=0.5u l=40.245u b=29
* 0.3 pF across xrbr holds br on vcasc above a few hundred kHz. without it the base pole of
* the 624 kohm feed puts a doublet near the regulator's crossover.
xcbr br vcasc cap_cmim w=14u l=14u

* shunt regulator holds c1r one vbe up
* the diode keeps the shunt's vce low. both are Nx=1 for 0.05 to 0.8 mA over the corners.
xqd vcasc vcasc sd gnd npn13G2 Nx=1
xqs sd c1r gnd gnd npn13G2 Nx=1
* 1 kohm still feeds the stack and the regulator at 2.25 V and slow_hot, 2 um wide for 1 mA at fast
xrfeed vcc vcasc gnd rppd w=2u l=7.47u
* 2 pF sets the dominant pole of the loop
xcdec vcasc gnd cap_cmim w=36.5u l=36.5u
.ends cascode_mirror
