* the top of tian_top.spice as an extractor writes it, flat, with x1/n named x1_n,
* other devices renumbered and wiring capacitance on the break nets

.subckt top rfin vcc gnd
X0 xc_xm_e1r gnd gnd rppd l=0.72u w=4u b=0
X1 vbias xc_xm_b1r gnd rppd l=311.3u w=0.5u b=0
X2 xc_xm_e2r xc_xm_c1r gnd rppd l=4.53u w=1u b=0
X3 vcc xc_vcasc gnd rppd l=3.62u w=1u b=0
X4 vcc xf_fb gnd rppd l=186.8u w=0.5u b=0
X5 xf_fb xf_vk gnd rppd l=295.11u w=0.5u b=0
X6 xf_vk gnd gnd rppd l=2559.72u w=0.5u b=0
Xc_xin xc_c1 rfin gnd gnd npn13g2 nx=1
Xc_xm_xq1r xc_xm_c1r xc_xm_b1r xc_xm_e1r gnd npn13g2 nx=1
Xc_xm_xq2r xc_vcasc xc_xm_br xc_xm_e2r gnd npn13g2 nx=1
Xc_xm_xqd xc_vcasc xc_vcasc xc_xm_sd gnd npn13g2 nx=1
Xc_xm_xqs xc_xm_sd xc_xm_c1r gnd gnd npn13g2 nx=1
Xf_xqf vcc xf_fb vbias gnd npn13g2 nx=1
Xf_xqt vcc xf_fb vtail gnd npn13g2 nx=1
Cw0 xf_fb gnd 4.2e-15
Cw1 xc_xm_c1r xf_fb 1.1e-17
Cw2 xc_xm_c1r gnd 2.3e-15
.ends top
