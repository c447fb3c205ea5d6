* the core of tian_mirror.spice as an extractor writes it, flat, with x1/n named x1_n

.subckt core rfin vbias vcc gnd
X0 c1 rfin gnd gnd npn13G2 nx=1
X1 xm_c1r xm_b1r xm_e1r gnd npn13G2 nx=1
X2 xm_e1r gnd gnd rppd w=4u l=0.72u
X3 vbias xm_b1r gnd rppd w=0.5u l=311.3u
X4 vcasc xm_br xm_e2r gnd npn13G2 nx=1
X5 xm_e2r xm_c1r gnd rppd w=1u l=4.53u
X6 vcasc vcasc xm_sd gnd npn13G2 nx=1
X7 xm_sd xm_c1r gnd gnd npn13G2 nx=1
X8 vcc vcasc gnd rppd w=1u l=3.62u
.ends core
