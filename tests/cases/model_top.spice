* schematic of a small top whose buffer follows the collectors of a differential pair

.subckt ef_buffer inp inn outp outn vtail vcc gnd
xrdrop vcc col gnd rppd w=4u l=2.77u
xqfp col inp outp gnd npn13G2 Nx=2
xqfn col inn outn gnd npn13G2 Nx=2
xqtp1 outp vtail gnd gnd npn13G2 Nx=1
xqtp2 outp vtail gnd gnd npn13G2 Nx=1
xqtn1 outn vtail gnd gnd npn13G2 Nx=1
xqtn2 outn vtail gnd gnd npn13G2 Nx=1
.ends ef_buffer

.subckt bolsplit rfin emitter outp outn vcc gnd
xrlp vcc colp gnd rppd w=6.5u l=1.735u
xrln vcc coln gnd rppd w=6.5u l=1.735u
xq2 colp rfin emitter gnd npn13G2 Nx=10
xq4 coln gnd emitter gnd npn13G2 Nx=10
xrt vcc vtail gnd rppd w=0.5u l=39.11u
xbuf colp coln outp outn vtail vcc gnd ef_buffer
.ends bolsplit
