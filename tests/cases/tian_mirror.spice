* schematic of a mirror whose shunt transistor xqs closes the loop at c1r

.subckt mirror vbias vcasc vcc vss
xq1r c1r b1r e1r vss npn13G2 Nx=1
xre1r e1r vss vss rppd w=4u l=0.72u
xrb1r vbias b1r vss rppd w=0.5u l=311.3u
xq2r vcasc br e2r vss npn13G2 Nx=1
xre2r e2r c1r vss rppd w=1u l=4.53u
xqd vcasc vcasc sd vss npn13G2 Nx=1
xqs sd c1r vss vss npn13G2 Nx=1
xrfeed vcc vcasc vss rppd w=1u l=3.62u
.ends mirror

.subckt core rfin vbias vcc gnd
xin c1 rfin gnd gnd npn13G2 Nx=1
xm vbias vcasc vcc gnd mirror
.ends core

* two followers on fb, told apart by their emitters
.subckt followers vbias vtail vcc gnd
xrp vcc fb gnd rppd w=0.5u l=186.8u
xqf vcc fb vbias gnd npn13G2 Nx=1
xqt vcc fb vtail gnd npn13G2 Nx=1
xrk fb vk gnd rppd w=0.5u l=295.11u
xrg vk gnd gnd rppd w=0.5u l=2559.72u
.ends followers
