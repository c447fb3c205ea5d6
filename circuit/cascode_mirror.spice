.subckt cascode_mirror vbias vcasc vcc gnd

* replica of q1, two units on vbias
xq1r_1 c1r b1r e1r_1 gnd npn13G2 Nx=1
xre1r_1 e1r_1 gnd gnd rppd w=4u l=0.72u
xq1r_2 c1r b1r e1r_2 gnd npn13G2 Nx=1
xre1r_2 e1r_2 gnd gnd rppd w=4u l=0.72u
xrb1r vbias b1r gnd rppd w=0.5u l=155.4u

* replica of q2 at 0.25 ma, re2 scaled by 16
xq2r vcasc br e2r gnd npn13G2 Nx=1
xre2r e2r c1r gnd rppd w=1u l=1.586u
* r_b scaled by the base current ratio, 29
xrbr vcasc br gnd rppd w=0.5u l=564.1u

* shunt regulator holds c1r one vbe up, a diode keeps its vce low
xqd vcasc vcasc sd gnd npn13G2 Nx=1
xqs sd c1r gnd gnd npn13G2 Nx=1
xrfeed vcc vcasc gnd rppd w=1u l=5.03u
xcdec vcasc gnd cap_cmim w=36.5u l=36.5u
.ends cascode_mirror
