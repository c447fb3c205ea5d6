dcop known answer, three npn13G2 stand-ins and one other bipolar device
* base currents are forced and bf is 100, so each collector carries 100 ib;
* collectors and emitters sit on sources, so vce is known at the end of the ramp

.subckt npn13G2 c b e s
qnpn13g2 c b e s npn13g2_stand_in
.model npn13g2_stand_in npn bf=100 is=1e-16
.ends npn13G2
.model other npn bf=100 is=1e-16

* q1 group, 1 ma and 2 ma; xq1_01 is highest at the start, xq1_02 at the end
vc1 c1 0 pwl 0 1.5 1u 1.0
ve1 e1 0 0.1
ib1 0 b1 10u
xq1_01 c1 b1 e1 0 npn13G2
vc2 c2 0 pwl 0 0.5 1u 1.3
ib2 0 b2 20u
xq1_02 c2 b2 0 0 npn13G2

* q3 group, 0.5 ma, highest collector but a raised emitter
vc3 c3 0 1.6
ve3 e3 0 0.5
ib3 0 b3 5u
xq3_01 c3 b3 e3 0 npn13G2

* not an npn13G2, highest vce of all
vc4 c4 0 2.0
ib4 0 b4 5u
qother c4 b4 0 other

.option savecurrents
.control
set num_threads=1
tran 10n 2u
listing expand > listing.txt
write dc.raw
.endc
.end
