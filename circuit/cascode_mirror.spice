.subckt cascode_mirror vbias vcasc vcc gnd

* replica of q1, one unit on vbias
xq1r c1r b1r e1r gnd npn13G2 Nx=1
xre1r e1r gnd gnd rppd w=4u l=0.72u
* 160k unit base feed
* folded in 8 stripes, l is one stripe's length
xrb1r vbias b1r gnd rppd w=0.5u l=38.715u b=7

* replica of q2 at 0.125 ma
xq2r vcasc br e2r gnd npn13G2 Nx=1
* 1.23k, re drop of q2 plus the vbe lost at a third of q2's density
xre2r e2r c1r gnd rppd w=1u l=4.53u
* r_b times 62.4, the ratio of the q2 and q4 base currents to the replica's,
* so node b sits where the replica's base does
* folded in 30 stripes
xrbr vcasc br gnd rppd w=0.5u l=40.245u b=29
* 0.3 pf across xrbr keeps br on vcasc above a few hundred khz. the base pole of the
* 624k feed otherwise puts a doublet near the regulator's crossover
xcbr br vcasc cap_cmim w=14u l=14u

* shunt regulator holds c1r one vbe up, a diode keeps its vce low
* nx 1 each, 0.06 to 0.9 ma over the corners
xqd vcasc vcasc sd gnd npn13G2 Nx=1
xqs sd c1r gnd gnd npn13G2 Nx=1
* 1k feeds the stack and the regulator at 2.25 v and slow_hot
xrfeed vcc vcasc gnd rppd w=1u l=3.62u
* 2 pf, the loop's dominant pole
xcdec vcasc gnd cap_cmim w=36.5u l=36.5u
.ends cascode_mirror
