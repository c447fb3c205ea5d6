.subckt ptat_bias vbias vtail vcc gnd

* replica line
* the replica base resistor is the 160 kohm unit scaled by the 305 uA of collector current
* on rep. rep then sits one core-unit base drop below vbias at any current gain.
xrba vbias rep gnd rppd w=2u l=507.17u

* side a as 32 core units at 1/16 density
* 10.24 kohm a unit is 16 x 64 ohm plus the offset that adds vt*ln(16) back
xqa1 ka rep ea1 gnd npn13G2 Nx=1
xrea1 ea1 gnd gnd rppd w=1u l=39.58u
xqa2 ka rep ea2 gnd npn13G2 Nx=1
xrea2 ea2 gnd gnd rppd w=1u l=39.58u
xqa3 ka rep ea3 gnd npn13G2 Nx=1
xrea3 ea3 gnd gnd rppd w=1u l=39.58u
xqa4 ka rep ea4 gnd npn13G2 Nx=1
xrea4 ea4 gnd gnd rppd w=1u l=39.58u
xqa5 ka rep ea5 gnd npn13G2 Nx=1
xrea5 ea5 gnd gnd rppd w=1u l=39.58u
xqa6 ka rep ea6 gnd npn13G2 Nx=1
xrea6 ea6 gnd gnd rppd w=1u l=39.58u
xqa7 ka rep ea7 gnd npn13G2 Nx=1
xrea7 ea7 gnd gnd rppd w=1u l=39.58u
xqa8 ka rep ea8 gnd npn13G2 Nx=1
xrea8 ea8 gnd gnd rppd w=1u l=39.58u
xqa9 ka rep ea9 gnd npn13G2 Nx=1
xrea9 ea9 gnd gnd rppd w=1u l=39.58u
xqa10 ka rep ea10 gnd npn13G2 Nx=1
xrea10 ea10 gnd gnd rppd w=1u l=39.58u
xqa11 ka rep ea11 gnd npn13G2 Nx=1
xrea11 ea11 gnd gnd rppd w=1u l=39.58u
xqa12 ka rep ea12 gnd npn13G2 Nx=1
xrea12 ea12 gnd gnd rppd w=1u l=39.58u
xqa13 ka rep ea13 gnd npn13G2 Nx=1
xrea13 ea13 gnd gnd rppd w=1u l=39.58u
xqa14 ka rep ea14 gnd npn13G2 Nx=1
xrea14 ea14 gnd gnd rppd w=1u l=39.58u
xqa15 ka rep ea15 gnd npn13G2 Nx=1
xrea15 ea15 gnd gnd rppd w=1u l=39.58u
xqa16 ka rep ea16 gnd npn13G2 Nx=1
xrea16 ea16 gnd gnd rppd w=1u l=39.58u
xqa17 ka rep ea17 gnd npn13G2 Nx=1
xrea17 ea17 gnd gnd rppd w=1u l=39.58u
xqa18 ka rep ea18 gnd npn13G2 Nx=1
xrea18 ea18 gnd gnd rppd w=1u l=39.58u
xqa19 ka rep ea19 gnd npn13G2 Nx=1
xrea19 ea19 gnd gnd rppd w=1u l=39.58u
xqa20 ka rep ea20 gnd npn13G2 Nx=1
xrea20 ea20 gnd gnd rppd w=1u l=39.58u
xqa21 ka rep ea21 gnd npn13G2 Nx=1
xrea21 ea21 gnd gnd rppd w=1u l=39.58u
xqa22 ka rep ea22 gnd npn13G2 Nx=1
xrea22 ea22 gnd gnd rppd w=1u l=39.58u
xqa23 ka rep ea23 gnd npn13G2 Nx=1
xrea23 ea23 gnd gnd rppd w=1u l=39.58u
xqa24 ka rep ea24 gnd npn13G2 Nx=1
xrea24 ea24 gnd gnd rppd w=1u l=39.58u
xqa25 ka rep ea25 gnd npn13G2 Nx=1
xrea25 ea25 gnd gnd rppd w=1u l=39.58u
xqa26 ka rep ea26 gnd npn13G2 Nx=1
xrea26 ea26 gnd gnd rppd w=1u l=39.58u
xqa27 ka rep ea27 gnd npn13G2 Nx=1
xrea27 ea27 gnd gnd rppd w=1u l=39.58u
xqa28 ka rep ea28 gnd npn13G2 Nx=1
xrea28 ea28 gnd gnd rppd w=1u l=39.58u
xqa29 ka rep ea29 gnd npn13G2 Nx=1
xrea29 ea29 gnd gnd rppd w=1u l=39.58u
xqa30 ka rep ea30 gnd npn13G2 Nx=1
xrea30 ea30 gnd gnd rppd w=1u l=39.58u
xqa31 ka rep ea31 gnd npn13G2 Nx=1
xrea31 ea31 gnd gnd rppd w=1u l=39.58u
xqa32 ka rep ea32 gnd npn13G2 Nx=1
xrea32 ea32 gnd gnd rppd w=1u l=39.58u

* side b as 32 units at 1/1024 density
* bases straight on rep and emitters on one wide resistor
xqb1 kb rep eb gnd npn13G2 Nx=1
xqb2 kb rep eb gnd npn13G2 Nx=1
xqb3 kb rep eb gnd npn13G2 Nx=1
xqb4 kb rep eb gnd npn13G2 Nx=1
xqb5 kb rep eb gnd npn13G2 Nx=1
xqb6 kb rep eb gnd npn13G2 Nx=1
xqb7 kb rep eb gnd npn13G2 Nx=1
xqb8 kb rep eb gnd npn13G2 Nx=1
xqb9 kb rep eb gnd npn13G2 Nx=1
xqb10 kb rep eb gnd npn13G2 Nx=1
xqb11 kb rep eb gnd npn13G2 Nx=1
xqb12 kb rep eb gnd npn13G2 Nx=1
xqb13 kb rep eb gnd npn13G2 Nx=1
xqb14 kb rep eb gnd npn13G2 Nx=1
xqb15 kb rep eb gnd npn13G2 Nx=1
xqb16 kb rep eb gnd npn13G2 Nx=1
xqb17 kb rep eb gnd npn13G2 Nx=1
xqb18 kb rep eb gnd npn13G2 Nx=1
xqb19 kb rep eb gnd npn13G2 Nx=1
xqb20 kb rep eb gnd npn13G2 Nx=1
xqb21 kb rep eb gnd npn13G2 Nx=1
xqb22 kb rep eb gnd npn13G2 Nx=1
xqb23 kb rep eb gnd npn13G2 Nx=1
xqb24 kb rep eb gnd npn13G2 Nx=1
xqb25 kb rep eb gnd npn13G2 Nx=1
xqb26 kb rep eb gnd npn13G2 Nx=1
xqb27 kb rep eb gnd npn13G2 Nx=1
xqb28 kb rep eb gnd npn13G2 Nx=1
xqb29 kb rep eb gnd npn13G2 Nx=1
xqb30 kb rep eb gnd npn13G2 Nx=1
xqb31 kb rep eb gnd npn13G2 Nx=1
xqb32 kb rep eb gnd npn13G2 Nx=1
xrxb eb gnd gnd rppd w=4u l=748.12u

* cascodes and loads
* 64:1 loads dropping about 0.97 V at 27 C
xqka ca vk ka gnd npn13G2 Nx=1
xqkb cb vk kb gnd npn13G2 Nx=1
xrla vcc ca gnd rppd w=10u l=149.14u
xrlb vcc cb gnd rppd w=1u l=968.91u
* equal source resistance at both comparator inputs
xrcomp ca ia gnd rppd w=0.5u l=482.19u
* divider puts the cascode bases about 0.2 V below fb and the headroom guard at 0.71 fb
xrk fb vk gnd rppd w=0.5u l=295.11u
xrr vk vr gnd rppd w=0.5u l=531.42u
xrg vr gnd gnd rppd w=0.5u l=2028.03u

* comparator
xq3_1 n3 ia e1 gnd npn13G2 Nx=1
xq4_1 n1 cb e1 gnd npn13G2 Nx=1
xq3_2 n3 ia e1 gnd npn13G2 Nx=1
xq4_2 n1 cb e1 gnd npn13G2 Nx=1
xq3_3 n3 ia e1 gnd npn13G2 Nx=1
xq4_3 n1 cb e1 gnd npn13G2 Nx=1
xq3_4 n3 ia e1 gnd npn13G2 Nx=1
xq4_4 n1 cb e1 gnd npn13G2 Nx=1
xq3_5 n3 ia e1 gnd npn13G2 Nx=1
xq4_5 n1 cb e1 gnd npn13G2 Nx=1
xq3_6 n3 ia e1 gnd npn13G2 Nx=1
xq4_6 n1 cb e1 gnd npn13G2 Nx=1
xq3_7 n3 ia e1 gnd npn13G2 Nx=1
xq4_7 n1 cb e1 gnd npn13G2 Nx=1
xq3_8 n3 ia e1 gnd npn13G2 Nx=1
xq4_8 n1 cb e1 gnd npn13G2 Nx=1
* 249 kohm at half the tail drops what the loads drop, which keeps the collectors near the bases
xrc3 vcc n3 gnd rppd w=0.5u l=490.06u
xrc4 vcc n1 gnd rppd w=0.5u l=490.06u
* tail as one side-a unit
xqt1 e1 rep et1 gnd npn13G2 Nx=1
xret1 et1 gnd gnd rppd w=1u l=39.58u

* headroom guard
* below about 2.2 V at 85 C and 1.95 V at -40 C, ca falls to vr and xqg1 steers the tail
* to the lowering side. the cell then holds ca there and fails low while the comparator still
* has room. without the 20 kohm this inner loop oscillated at 1.6 to 1.8 V.
xqg1 n1 vr eg gnd npn13G2 Nx=1
xreg eg e1 gnd rppd w=0.5u l=39.11u

* shunt stage on fb
* xq5r compares against a half-tail replica of the balanced comparator output
xq5 fb n3 e2 gnd npn13G2 Nx=1
xq5r c5 nr e2 gnd npn13G2 Nx=1
* half-tail unit into the comparator's 249 kohm
xrcr vcc nr gnd rppd w=0.5u l=490.06u
xqrd nr nr rd gnd npn13G2 Nx=1
xqr rd rep er gnd npn13G2 Nx=1
xrer er gnd gnd rppd w=1u l=97.42u
xq5d vcc vcc c5 gnd npn13G2 Nx=1
* 33 kohm tail sinks more than xrp feeds at 2.25 V, which holds fb down while the supply ramps
xr2 e2 gnd gnd rppd w=0.5u l=64.71u
* 65 kohm keeps fb clear of the supply down to 1.8 V at -40 C. 95 kohm let the cell oscillate there.
xrp vcc fb gnd rppd w=0.5u l=127.72u

* compensation
* 5 pF miller and 20 pF from fb to ground. the ground capacitor keeps a fast supply
* edge from dragging fb up through xrp. a larger miller capacitor needs more comparator
* current to follow a supply ramp, and 7.5 pF overshot by 24 % on the 10 us ramp at
* 2.75 V and 85 C and at the hbt bcs crossing at -40 C.
xcm fz n3 cap_cmim w=57.74u l=57.74u
* nulling resistor, not critical. 100 ohm to 5 kohm moves the margin by under 7 deg.
xrz fb fz gnd rppd w=1u l=1.67u
xcfb fb gnd cap_cmim w=115.47u l=115.47u

* anti-windup clamp
* na sits one small-current vbe above nr, so xqaw holds n3 within about 0.2 V of nr.
* without it the comparator winds n3 down while fb is short of room on a slow start, and
* the miller capacitor kicks fb up when n3 recovers. na rises to vcc while the cell is off,
* which leaves the start-up free to pull n3 down.
xrx vcc na gnd rppd w=0.5u l=2953.57u
xqna na na nr gnd npn13G2 Nx=1
xqaw vcc na n3 gnd npn13G2 Nx=1

* vbias follower
xqdf vcc vcc cf gnd npn13G2 Nx=1
xqf cf fb vbias gnd npn13G2 Nx=1
xqsf1 vbias rep esf1 gnd npn13G2 Nx=1
xresf1 esf1 gnd gnd rppd w=1u l=39.58u
xqsf2 vbias rep esf2 gnd npn13G2 Nx=1
xresf2 esf2 gnd gnd rppd w=1u l=39.58u
xqsf3 vbias rep esf3 gnd npn13G2 Nx=1
xresf3 esf3 gnd gnd rppd w=1u l=39.58u
xqsf4 vbias rep esf4 gnd npn13G2 Nx=1
xresf4 esf4 gnd gnd rppd w=1u l=39.58u
* 3 pF rf ground on the shared base line. 10 pF costs about 10 deg of margin at fast_cold.
xcb vbias gnd cap_cmim w=44.72u l=44.72u

* vtail follower
* eight units at about 1/32 of the density of xqf add vt*ln(32), near 92 mV at 27 C.
* the 4:1 sink ratio follows the 65:16 ratio of the base-current loads, so beta drops out.
xqdt vcc vcc ct gnd npn13G2 Nx=1
xqtt1 ct fb vtail gnd npn13G2 Nx=1
xqtt2 ct fb vtail gnd npn13G2 Nx=1
xqtt3 ct fb vtail gnd npn13G2 Nx=1
xqtt4 ct fb vtail gnd npn13G2 Nx=1
xqtt5 ct fb vtail gnd npn13G2 Nx=1
xqtt6 ct fb vtail gnd npn13G2 Nx=1
xqtt7 ct fb vtail gnd npn13G2 Nx=1
xqtt8 ct fb vtail gnd npn13G2 Nx=1
xqvt1 vtail rep evt1 gnd npn13G2 Nx=1
xrevt1 evt1 gnd gnd rppd w=1u l=39.58u
* 2 pF keeps the base ripple of one tail off the other
xct vtail gnd cap_cmim w=36.51u l=36.51u

* start-up
* 200 kohm runs the stack at about 1.5 uA a unit at 2.5 V, which starts the cell from 1.8 V at -40 C
xrd vcc s gnd rppd w=0.5u l=393.57u
xqs1 s s s1 gnd npn13G2 Nx=1
xqs2 s s s1 gnd npn13G2 Nx=1
xqs3 s s s1 gnd npn13G2 Nx=1
xqs4 s s s1 gnd npn13G2 Nx=1
xqs5 s1 s1 gnd gnd npn13G2 Nx=1
xqs6 s1 s1 gnd gnd npn13G2 Nx=1
xqs7 s1 s1 gnd gnd npn13G2 Nx=1
xqs8 s1 s1 gnd gnd npn13G2 Nx=1
xqst n3 s vbias gnd npn13G2 Nx=1
.ends ptat_bias
