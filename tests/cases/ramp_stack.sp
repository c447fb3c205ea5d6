ramp known answer, two npn13G2 stand-ins and one other bipolar device
* collectors and emitters sit on sources, so vce is known at every instant;
* the ramp ends at 1 us, so the window closes at 51 us

.subckt npn13G2 c b e s
qnpn13g2 c b e s npn13g2_stand_in
.model npn13g2_stand_in npn bf=100 is=1e-16
.ends npn13G2
.model other npn bf=100 is=1e-16

vsup vcc 0 pwl 0 0 1u 2.0

* xq1 peaks at 1.8 V at 3 us and ends at 1.0 V
vc1 c1 0 pwl 0 0 1u 1.0 3u 1.9 5u 1.0
ve1 e1 0 0.1
xq1 c1 b1 e1 0 npn13G2
rb1 b1 0 100k

* xq2 rises to 1.3 V and stays, then reaches 2.5 V after the window
vc2 c2 0 pwl 0 0 1u 1.3 53u 1.3 55u 2.5 57u 1.3
xq2 c2 b2 0 0 npn13G2
rb2 b2 0 100k

* not an npn13G2, highest vce of all
vc3 c3 0 pwl 0 0 1u 2.0
qother c3 b3 0 other
rb3 b3 0 100k

.control
set num_threads=1
let ramp_end = @vsup[pwl][2]
tran 10n 60u 0 50n
print ramp_end > ramp.txt
listing expand > listing.txt
write ramp.raw
.endc
.end
