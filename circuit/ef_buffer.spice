.subckt ef_buffer inp inn outp outn vtail vcc gnd

* collector supply
* 197 ohm drops 0.39 V at 2 mA, tracking the core's load drop
xrdrop vcc col gnd rppd w=4u l=2.77u
* 1.9 pF holds the collectors at ac ground
xcdec col gnd cap_cmim w=36u l=36u

* followers
* Nx=2 each for a low re at 1 mA
xqfp col inp outp gnd npn13G2 Nx=2
xqfn col inn outn gnd npn13G2 Nx=2

* tails, eight units a side with tied bases and emitters
* base and emitter resistors are the 160 kohm and 800 ohm units over 8
* 1 pF holds each tail base at ac ground
xrtbp vtail tbp gnd rppd w=0.5u l=39.11u
xrtep tep gnd gnd rppd w=4u l=1.274u
xctbp tbp gnd cap_cmim w=26u l=26u
xqtp1 outp tbp tep gnd npn13G2 Nx=1
xqtp2 outp tbp tep gnd npn13G2 Nx=1
xqtp3 outp tbp tep gnd npn13G2 Nx=1
xqtp4 outp tbp tep gnd npn13G2 Nx=1
xqtp5 outp tbp tep gnd npn13G2 Nx=1
xqtp6 outp tbp tep gnd npn13G2 Nx=1
xqtp7 outp tbp tep gnd npn13G2 Nx=1
xqtp8 outp tbp tep gnd npn13G2 Nx=1

xrtbn vtail tbn gnd rppd w=0.5u l=39.11u
xrten ten gnd gnd rppd w=4u l=1.274u
xctbn tbn gnd cap_cmim w=26u l=26u
xqtn1 outn tbn ten gnd npn13G2 Nx=1
xqtn2 outn tbn ten gnd npn13G2 Nx=1
xqtn3 outn tbn ten gnd npn13G2 Nx=1
xqtn4 outn tbn ten gnd npn13G2 Nx=1
xqtn5 outn tbn ten gnd npn13G2 Nx=1
xqtn6 outn tbn ten gnd npn13G2 Nx=1
xqtn7 outn tbn ten gnd npn13G2 Nx=1
xqtn8 outn tbn ten gnd npn13G2 Nx=1

* tail row end dummies
* four npn13G2 units close the two tail rows, each with its emitter on a resistor of the tail emitter size
xqdum_1 gnd gnd edum_1 gnd npn13G2 Nx=1
xredum_1 edum_1 gnd gnd rppd w=4u l=1.274u
xqdum_2 gnd gnd edum_2 gnd npn13G2 Nx=1
xredum_2 edum_2 gnd gnd rppd w=4u l=1.274u
xqdum_3 gnd gnd edum_3 gnd npn13G2 Nx=1
xredum_3 edum_3 gnd gnd rppd w=4u l=1.274u
xqdum_4 gnd gnd edum_4 gnd npn13G2 Nx=1
xredum_4 edum_4 gnd gnd rppd w=4u l=1.274u

.ends ef_buffer
