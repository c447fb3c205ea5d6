.include lna_core.spice
.include ptat_bias.spice
.include ef_buffer.spice

.subckt bolsplit rfin emitter outp outn vcc gnd
xcore rfin emitter colp coln vbias vcc gnd lna_core
xbias vbias vtail vcc gnd ptat_bias
xbuf colp coln outp outn vtail vcc gnd ef_buffer

* supply decoupling
* 9.6 pF rf ground on vcc, which resonates with the 1 nH supply bond near 1.6 GHz below the band
xcdec vcc gnd cap_cmim w=80u l=80u
.ends bolsplit
