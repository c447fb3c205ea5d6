* the top of model_top.spice as an extractor writes it, flat, with x1/n named x1_n,
* parallel tails merged and wiring capacitance on the buffer inputs

.subckt bolsplit rfin emitter outp outn vcc gnd
X0 vcc colp gnd rppd l=1.735u w=6.5u b=0
X1 vcc coln gnd rppd l=1.735u w=6.5u b=0
X2 vcc xbuf_col gnd rppd l=2.77u w=4u b=0
X3 vcc vtail gnd rppd l=39.11u w=0.5u b=0
X4 outp vtail gnd gnd npn13g2 nx=2
X5 outn vtail gnd gnd npn13g2 nx=2
Xq2 colp rfin emitter gnd npn13g2 nx=10
Xq4 coln gnd emitter gnd npn13g2 nx=10
Xbuf_xqfp xbuf_col colp outp gnd npn13g2 nx=2
Xbuf_xqfn xbuf_col coln outn gnd npn13g2 nx=2
Cw0 colp gnd 1.78e-14
Cw1 colp xbuf_col 4.6e-17
Cw2 coln gnd 1.77e-14
Cw3 colp outp 8.2e-16
.ends bolsplit
