* the top of tian_two_pole_top.spice flat, with x1/n named x1_n and the stand-in npn13G2 kept whole

.subckt loop_top gnd
X1_xq1 x1_n1 x1_fb gnd gnd npn13G2
R0 x1_n1 gnd 100k
C0 x1_n1 gnd 160p
G0 gnd x1_fb x1_n1 gnd {gsign*50u}
R1 x1_fb gnd 5k
C1 x1_fb gnd 40p
.ends loop_top
