* two-pole loop around a linear stand-in for npn13G2, for the tian probe tests
* t0 = gm g r1 (r2 || rpi) = 125, poles at 9.95 khz and 1.59 mhz,
* unity gain at 1.041 mhz with 57.37 degrees of margin

.subckt npn13G2 c b e s
rpi b e 5k
gq c e b e 10m
.ends npn13G2

.subckt two_pole gnd
xq1 n1 fb gnd gnd npn13G2
r1 n1 gnd 100k
c1 n1 gnd 160p
* gsign = -1 turns the loop into a positive feedback
g2 gnd fb n1 gnd {gsign*50u}
r2 fb gnd 5k
c2 fb gnd 40p
.ends two_pole
