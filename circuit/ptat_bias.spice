.subckt ptat_bias vbias vtail vcc gnd

* replica line
* the replica base resistor is the 160 kohm unit scaled by the 555 uA of collector current
* on rep. rep then sits one core-unit base drop below vbias at any current gain.
xrba vbias rep gnd rppd w=2u l=44.34u b=5

* side a as 64 core units at 1/16 density
* 10.24 kohm a unit is 16 x 64 ohm plus the offset that adds vt*ln(16) back
xqa1 ka rep ea1 gnd npn13G2 Nx=1
xrea1 ea1 gnd gnd rppd w=1u l=2.815u b=9
xqa2 ka rep ea2 gnd npn13G2 Nx=1
xrea2 ea2 gnd gnd rppd w=1u l=2.815u b=9
xqa3 ka rep ea3 gnd npn13G2 Nx=1
xrea3 ea3 gnd gnd rppd w=1u l=2.815u b=9
xqa4 ka rep ea4 gnd npn13G2 Nx=1
xrea4 ea4 gnd gnd rppd w=1u l=2.815u b=9
xqa5 ka rep ea5 gnd npn13G2 Nx=1
xrea5 ea5 gnd gnd rppd w=1u l=2.815u b=9
xqa6 ka rep ea6 gnd npn13G2 Nx=1
xrea6 ea6 gnd gnd rppd w=1u l=2.815u b=9
xqa7 ka rep ea7 gnd npn13G2 Nx=1
xrea7 ea7 gnd gnd rppd w=1u l=2.815u b=9
xqa8 ka rep ea8 gnd npn13G2 Nx=1
xrea8 ea8 gnd gnd rppd w=1u l=2.815u b=9
xqa9 ka rep ea9 gnd npn13G2 Nx=1
xrea9 ea9 gnd gnd rppd w=1u l=2.815u b=9
xqa10 ka rep ea10 gnd npn13G2 Nx=1
xrea10 ea10 gnd gnd rppd w=1u l=2.815u b=9
xqa11 ka rep ea11 gnd npn13G2 Nx=1
xrea11 ea11 gnd gnd rppd w=1u l=2.815u b=9
xqa12 ka rep ea12 gnd npn13G2 Nx=1
xrea12 ea12 gnd gnd rppd w=1u l=2.815u b=9
xqa13 ka rep ea13 gnd npn13G2 Nx=1
xrea13 ea13 gnd gnd rppd w=1u l=2.815u b=9
xqa14 ka rep ea14 gnd npn13G2 Nx=1
xrea14 ea14 gnd gnd rppd w=1u l=2.815u b=9
xqa15 ka rep ea15 gnd npn13G2 Nx=1
xrea15 ea15 gnd gnd rppd w=1u l=2.815u b=9
xqa16 ka rep ea16 gnd npn13G2 Nx=1
xrea16 ea16 gnd gnd rppd w=1u l=2.815u b=9
xqa17 ka rep ea17 gnd npn13G2 Nx=1
xrea17 ea17 gnd gnd rppd w=1u l=2.815u b=9
xqa18 ka rep ea18 gnd npn13G2 Nx=1
xrea18 ea18 gnd gnd rppd w=1u l=2.815u b=9
xqa19 ka rep ea19 gnd npn13G2 Nx=1
xrea19 ea19 gnd gnd rppd w=1u l=2.815u b=9
xqa20 ka rep ea20 gnd npn13G2 Nx=1
xrea20 ea20 gnd gnd rppd w=1u l=2.815u b=9
xqa21 ka rep ea21 gnd npn13G2 Nx=1
xrea21 ea21 gnd gnd rppd w=1u l=2.815u b=9
xqa22 ka rep ea22 gnd npn13G2 Nx=1
xrea22 ea22 gnd gnd rppd w=1u l=2.815u b=9
xqa23 ka rep ea23 gnd npn13G2 Nx=1
xrea23 ea23 gnd gnd rppd w=1u l=2.815u b=9
xqa24 ka rep ea24 gnd npn13G2 Nx=1
xrea24 ea24 gnd gnd rppd w=1u l=2.815u b=9
xqa25 ka rep ea25 gnd npn13G2 Nx=1
xrea25 ea25 gnd gnd rppd w=1u l=2.815u b=9
xqa26 ka rep ea26 gnd npn13G2 Nx=1
xrea26 ea26 gnd gnd rppd w=1u l=2.815u b=9
xqa27 ka rep ea27 gnd npn13G2 Nx=1
xrea27 ea27 gnd gnd rppd w=1u l=2.815u b=9
xqa28 ka rep ea28 gnd npn13G2 Nx=1
xrea28 ea28 gnd gnd rppd w=1u l=2.815u b=9
xqa29 ka rep ea29 gnd npn13G2 Nx=1
xrea29 ea29 gnd gnd rppd w=1u l=2.815u b=9
xqa30 ka rep ea30 gnd npn13G2 Nx=1
xrea30 ea30 gnd gnd rppd w=1u l=2.815u b=9
xqa31 ka rep ea31 gnd npn13G2 Nx=1
xrea31 ea31 gnd gnd rppd w=1u l=2.815u b=9
xqa32 ka rep ea32 gnd npn13G2 Nx=1
xrea32 ea32 gnd gnd rppd w=1u l=2.815u b=9
xqa33 ka rep ea33 gnd npn13G2 Nx=1
xrea33 ea33 gnd gnd rppd w=1u l=2.815u b=9
xqa34 ka rep ea34 gnd npn13G2 Nx=1
xrea34 ea34 gnd gnd rppd w=1u l=2.815u b=9
xqa35 ka rep ea35 gnd npn13G2 Nx=1
xrea35 ea35 gnd gnd rppd w=1u l=2.815u b=9
xqa36 ka rep ea36 gnd npn13G2 Nx=1
xrea36 ea36 gnd gnd rppd w=1u l=2.815u b=9
xqa37 ka rep ea37 gnd npn13G2 Nx=1
xrea37 ea37 gnd gnd rppd w=1u l=2.815u b=9
xqa38 ka rep ea38 gnd npn13G2 Nx=1
xrea38 ea38 gnd gnd rppd w=1u l=2.815u b=9
xqa39 ka rep ea39 gnd npn13G2 Nx=1
xrea39 ea39 gnd gnd rppd w=1u l=2.815u b=9
xqa40 ka rep ea40 gnd npn13G2 Nx=1
xrea40 ea40 gnd gnd rppd w=1u l=2.815u b=9
xqa41 ka rep ea41 gnd npn13G2 Nx=1
xrea41 ea41 gnd gnd rppd w=1u l=2.815u b=9
xqa42 ka rep ea42 gnd npn13G2 Nx=1
xrea42 ea42 gnd gnd rppd w=1u l=2.815u b=9
xqa43 ka rep ea43 gnd npn13G2 Nx=1
xrea43 ea43 gnd gnd rppd w=1u l=2.815u b=9
xqa44 ka rep ea44 gnd npn13G2 Nx=1
xrea44 ea44 gnd gnd rppd w=1u l=2.815u b=9
xqa45 ka rep ea45 gnd npn13G2 Nx=1
xrea45 ea45 gnd gnd rppd w=1u l=2.815u b=9
xqa46 ka rep ea46 gnd npn13G2 Nx=1
xrea46 ea46 gnd gnd rppd w=1u l=2.815u b=9
xqa47 ka rep ea47 gnd npn13G2 Nx=1
xrea47 ea47 gnd gnd rppd w=1u l=2.815u b=9
xqa48 ka rep ea48 gnd npn13G2 Nx=1
xrea48 ea48 gnd gnd rppd w=1u l=2.815u b=9
xqa49 ka rep ea49 gnd npn13G2 Nx=1
xrea49 ea49 gnd gnd rppd w=1u l=2.815u b=9
xqa50 ka rep ea50 gnd npn13G2 Nx=1
xrea50 ea50 gnd gnd rppd w=1u l=2.815u b=9
xqa51 ka rep ea51 gnd npn13G2 Nx=1
xrea51 ea51 gnd gnd rppd w=1u l=2.815u b=9
xqa52 ka rep ea52 gnd npn13G2 Nx=1
xrea52 ea52 gnd gnd rppd w=1u l=2.815u b=9
xqa53 ka rep ea53 gnd npn13G2 Nx=1
xrea53 ea53 gnd gnd rppd w=1u l=2.815u b=9
xqa54 ka rep ea54 gnd npn13G2 Nx=1
xrea54 ea54 gnd gnd rppd w=1u l=2.815u b=9
xqa55 ka rep ea55 gnd npn13G2 Nx=1
xrea55 ea55 gnd gnd rppd w=1u l=2.815u b=9
xqa56 ka rep ea56 gnd npn13G2 Nx=1
xrea56 ea56 gnd gnd rppd w=1u l=2.815u b=9
xqa57 ka rep ea57 gnd npn13G2 Nx=1
xrea57 ea57 gnd gnd rppd w=1u l=2.815u b=9
xqa58 ka rep ea58 gnd npn13G2 Nx=1
xrea58 ea58 gnd gnd rppd w=1u l=2.815u b=9
xqa59 ka rep ea59 gnd npn13G2 Nx=1
xrea59 ea59 gnd gnd rppd w=1u l=2.815u b=9
xqa60 ka rep ea60 gnd npn13G2 Nx=1
xrea60 ea60 gnd gnd rppd w=1u l=2.815u b=9
xqa61 ka rep ea61 gnd npn13G2 Nx=1
xrea61 ea61 gnd gnd rppd w=1u l=2.815u b=9
xqa62 ka rep ea62 gnd npn13G2 Nx=1
xrea62 ea62 gnd gnd rppd w=1u l=2.815u b=9
xqa63 ka rep ea63 gnd npn13G2 Nx=1
xrea63 ea63 gnd gnd rppd w=1u l=2.815u b=9
xqa64 ka rep ea64 gnd npn13G2 Nx=1
xrea64 ea64 gnd gnd rppd w=1u l=2.815u b=9

* array end dummies
* sixteen units with their resistors close the rows of the side a and b array
xqdum_1 gnd gnd edum_1 gnd npn13G2 Nx=1
xredum_1 edum_1 gnd gnd rppd w=1u l=2.815u b=3
xqdum_2 gnd gnd edum_2 gnd npn13G2 Nx=1
xredum_2 edum_2 gnd gnd rppd w=1u l=2.815u b=3
xqdum_3 gnd gnd edum_3 gnd npn13G2 Nx=1
xredum_3 edum_3 gnd gnd rppd w=1u l=2.815u b=3
xqdum_4 gnd gnd edum_4 gnd npn13G2 Nx=1
xredum_4 edum_4 gnd gnd rppd w=1u l=2.815u b=3
xqdum_5 gnd gnd edum_5 gnd npn13G2 Nx=1
xredum_5 edum_5 gnd gnd rppd w=1u l=2.815u b=3
xqdum_6 gnd gnd edum_6 gnd npn13G2 Nx=1
xredum_6 edum_6 gnd gnd rppd w=1u l=2.815u b=3
xqdum_7 gnd gnd edum_7 gnd npn13G2 Nx=1
xredum_7 edum_7 gnd gnd rppd w=1u l=2.815u b=3
xqdum_8 gnd gnd edum_8 gnd npn13G2 Nx=1
xredum_8 edum_8 gnd gnd rppd w=1u l=2.815u b=3
xqdum_9 gnd gnd edum_9 gnd npn13G2 Nx=1
xredum_9 edum_9 gnd gnd rppd w=1u l=2.815u b=3
xqdum_10 gnd gnd edum_10 gnd npn13G2 Nx=1
xredum_10 edum_10 gnd gnd rppd w=1u l=2.815u b=3
xqdum_11 gnd gnd edum_11 gnd npn13G2 Nx=1
xredum_11 edum_11 gnd gnd rppd w=1u l=2.815u b=3
xqdum_12 gnd gnd edum_12 gnd npn13G2 Nx=1
xredum_12 edum_12 gnd gnd rppd w=1u l=2.815u b=3
xqdum_13 gnd gnd edum_13 gnd npn13G2 Nx=1
xredum_13 edum_13 gnd gnd rppd w=1u l=2.815u b=3
xqdum_14 gnd gnd edum_14 gnd npn13G2 Nx=1
xredum_14 edum_14 gnd gnd rppd w=1u l=2.815u b=3
xqdum_15 gnd gnd edum_15 gnd npn13G2 Nx=1
xredum_15 edum_15 gnd gnd rppd w=1u l=2.815u b=3
xqdum_16 gnd gnd edum_16 gnd npn13G2 Nx=1
xredum_16 edum_16 gnd gnd rppd w=1u l=2.815u b=3

* side b as 64 units at 1/2048 density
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
xqb33 kb rep eb gnd npn13G2 Nx=1
xqb34 kb rep eb gnd npn13G2 Nx=1
xqb35 kb rep eb gnd npn13G2 Nx=1
xqb36 kb rep eb gnd npn13G2 Nx=1
xqb37 kb rep eb gnd npn13G2 Nx=1
xqb38 kb rep eb gnd npn13G2 Nx=1
xqb39 kb rep eb gnd npn13G2 Nx=1
xqb40 kb rep eb gnd npn13G2 Nx=1
xqb41 kb rep eb gnd npn13G2 Nx=1
xqb42 kb rep eb gnd npn13G2 Nx=1
xqb43 kb rep eb gnd npn13G2 Nx=1
xqb44 kb rep eb gnd npn13G2 Nx=1
xqb45 kb rep eb gnd npn13G2 Nx=1
xqb46 kb rep eb gnd npn13G2 Nx=1
xqb47 kb rep eb gnd npn13G2 Nx=1
xqb48 kb rep eb gnd npn13G2 Nx=1
xqb49 kb rep eb gnd npn13G2 Nx=1
xqb50 kb rep eb gnd npn13G2 Nx=1
xqb51 kb rep eb gnd npn13G2 Nx=1
xqb52 kb rep eb gnd npn13G2 Nx=1
xqb53 kb rep eb gnd npn13G2 Nx=1
xqb54 kb rep eb gnd npn13G2 Nx=1
xqb55 kb rep eb gnd npn13G2 Nx=1
xqb56 kb rep eb gnd npn13G2 Nx=1
xqb57 kb rep eb gnd npn13G2 Nx=1
xqb58 kb rep eb gnd npn13G2 Nx=1
xqb59 kb rep eb gnd npn13G2 Nx=1
xqb60 kb rep eb gnd npn13G2 Nx=1
xqb61 kb rep eb gnd npn13G2 Nx=1
xqb62 kb rep eb gnd npn13G2 Nx=1
xqb63 kb rep eb gnd npn13G2 Nx=1
xqb64 kb rep eb gnd npn13G2 Nx=1
* 53 kohm holds the core current with the loads at exactly 128:1
xrxb eb gnd gnd rppd w=3.5u l=51.34u b=12

* cascodes and loads
* 128:1 loads dropping about 0.97 V at 27 C
xqka ca vk ka gnd npn13G2 Nx=1
xqkb cb vk kb gnd npn13G2 Nx=1
* eight 15.54 kohm segments in parallel against sixteen in series
xrla_1 vcc ca gnd rppd w=1u l=60.21u
xrla_2 vcc ca gnd rppd w=1u l=60.21u
xrla_3 vcc ca gnd rppd w=1u l=60.21u
xrla_4 vcc ca gnd rppd w=1u l=60.21u
xrla_5 vcc ca gnd rppd w=1u l=60.21u
xrla_6 vcc ca gnd rppd w=1u l=60.21u
xrla_7 vcc ca gnd rppd w=1u l=60.21u
xrla_8 vcc ca gnd rppd w=1u l=60.21u
xrlb_1 vcc lb1 gnd rppd w=1u l=60.21u
xrlb_2 lb1 lb2 gnd rppd w=1u l=60.21u
xrlb_3 lb2 lb3 gnd rppd w=1u l=60.21u
xrlb_4 lb3 lb4 gnd rppd w=1u l=60.21u
xrlb_5 lb4 lb5 gnd rppd w=1u l=60.21u
xrlb_6 lb5 lb6 gnd rppd w=1u l=60.21u
xrlb_7 lb6 lb7 gnd rppd w=1u l=60.21u
xrlb_8 lb7 lb8 gnd rppd w=1u l=60.21u
xrlb_9 lb8 lb9 gnd rppd w=1u l=60.21u
xrlb_10 lb9 lb10 gnd rppd w=1u l=60.21u
xrlb_11 lb10 lb11 gnd rppd w=1u l=60.21u
xrlb_12 lb11 lb12 gnd rppd w=1u l=60.21u
xrlb_13 lb12 lb13 gnd rppd w=1u l=60.21u
xrlb_14 lb13 lb14 gnd rppd w=1u l=60.21u
xrlb_15 lb14 lb15 gnd rppd w=1u l=60.21u
xrlb_16 lb15 cb gnd rppd w=1u l=60.21u
* equal source resistance at both comparator inputs
xrcomp ca ia gnd rppd w=0.5u l=59.64u b=7
* divider puts the cascode bases about 0.2 V below fb and the headroom guard at 0.71 fb
* 30 kohm segments, 9 and 34 1/3 of them below xrk, which stays one device of four
* stripes because the loop bench breaks the loop at its fb end. four rather than five
* for the base current of xqka, which doubled with side a.
xrk fb vk gnd rppd w=0.5u l=58.5u b=3
xrr_1 vk r1 gnd rppd w=0.5u l=58.8u
xrr_2 r1 r2 gnd rppd w=0.5u l=58.8u
xrr_3 r2 r3 gnd rppd w=0.5u l=58.8u
xrr_4 r3 r4 gnd rppd w=0.5u l=58.8u
xrr_5 r4 r5 gnd rppd w=0.5u l=58.8u
xrr_6 r5 r6 gnd rppd w=0.5u l=58.8u
xrr_7 r6 r7 gnd rppd w=0.5u l=58.8u
xrr_8 r7 r8 gnd rppd w=0.5u l=58.8u
xrr_9 r8 vr gnd rppd w=0.5u l=58.8u
xrg_1 vr g1 gnd rppd w=0.5u l=58.8u
xrg_2 g1 g2 gnd rppd w=0.5u l=58.8u
xrg_3 g2 g3 gnd rppd w=0.5u l=58.8u
xrg_4 g3 g4 gnd rppd w=0.5u l=58.8u
xrg_5 g4 g5 gnd rppd w=0.5u l=58.8u
xrg_6 g5 g6 gnd rppd w=0.5u l=58.8u
xrg_7 g6 g7 gnd rppd w=0.5u l=58.8u
xrg_8 g7 g8 gnd rppd w=0.5u l=58.8u
xrg_9 g8 g9 gnd rppd w=0.5u l=58.8u
xrg_10 g9 g10 gnd rppd w=0.5u l=58.8u
xrg_11 g10 g11 gnd rppd w=0.5u l=58.8u
xrg_12 g11 g12 gnd rppd w=0.5u l=58.8u
xrg_13 g12 g13 gnd rppd w=0.5u l=58.8u
xrg_14 g13 g14 gnd rppd w=0.5u l=58.8u
xrg_15 g14 g15 gnd rppd w=0.5u l=58.8u
xrg_16 g15 g16 gnd rppd w=0.5u l=58.8u
xrg_17 g16 g17 gnd rppd w=0.5u l=58.8u
xrg_18 g17 g18 gnd rppd w=0.5u l=58.8u
xrg_19 g18 g19 gnd rppd w=0.5u l=58.8u
xrg_20 g19 g20 gnd rppd w=0.5u l=58.8u
xrg_21 g20 g21 gnd rppd w=0.5u l=58.8u
xrg_22 g21 g22 gnd rppd w=0.5u l=58.8u
xrg_23 g22 g23 gnd rppd w=0.5u l=58.8u
xrg_24 g23 g24 gnd rppd w=0.5u l=58.8u
xrg_25 g24 g25 gnd rppd w=0.5u l=58.8u
xrg_26 g25 g26 gnd rppd w=0.5u l=58.8u
xrg_27 g26 g27 gnd rppd w=0.5u l=58.8u
xrg_28 g27 g28 gnd rppd w=0.5u l=58.8u
xrg_29 g28 g29 gnd rppd w=0.5u l=58.8u
xrg_30 g29 g30 gnd rppd w=0.5u l=58.8u
xrg_31 g30 g31 gnd rppd w=0.5u l=58.8u
xrg_32 g31 g32 gnd rppd w=0.5u l=58.8u
xrg_33 g32 g33 gnd rppd w=0.5u l=58.8u
xrg_34 g33 g34 gnd rppd w=0.5u l=58.8u
xrg_35 g34 gnd gnd rppd w=0.5u l=58.8u
xrg_36 g34 gnd gnd rppd w=0.5u l=58.8u
xrg_37 g34 gnd gnd rppd w=0.5u l=58.8u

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
* pair end dummies
xqdc_1 gnd gnd gnd gnd npn13G2 Nx=1
xqdc_2 gnd gnd gnd gnd npn13G2 Nx=1
* 249 kohm at half the tail drops what the loads drop, which keeps the collectors near the bases
* each is nine 27.67 kohm segments
xrc3_1 vcc n3_1 gnd rppd w=0.5u l=54.205u
xrc3_2 n3_1 n3_2 gnd rppd w=0.5u l=54.205u
xrc3_3 n3_2 n3_3 gnd rppd w=0.5u l=54.205u
xrc3_4 n3_3 n3_4 gnd rppd w=0.5u l=54.205u
xrc3_5 n3_4 n3_5 gnd rppd w=0.5u l=54.205u
xrc3_6 n3_5 n3_6 gnd rppd w=0.5u l=54.205u
xrc3_7 n3_6 n3_7 gnd rppd w=0.5u l=54.205u
xrc3_8 n3_7 n3_8 gnd rppd w=0.5u l=54.205u
xrc3_9 n3_8 n3 gnd rppd w=0.5u l=54.205u
xrc4_1 vcc n1_1 gnd rppd w=0.5u l=54.205u
xrc4_2 n1_1 n1_2 gnd rppd w=0.5u l=54.205u
xrc4_3 n1_2 n1_3 gnd rppd w=0.5u l=54.205u
xrc4_4 n1_3 n1_4 gnd rppd w=0.5u l=54.205u
xrc4_5 n1_4 n1_5 gnd rppd w=0.5u l=54.205u
xrc4_6 n1_5 n1_6 gnd rppd w=0.5u l=54.205u
xrc4_7 n1_6 n1_7 gnd rppd w=0.5u l=54.205u
xrc4_8 n1_7 n1_8 gnd rppd w=0.5u l=54.205u
xrc4_9 n1_8 n1 gnd rppd w=0.5u l=54.205u
* tail as one side-a unit
xqt1 e1 rep et1 gnd npn13G2 Nx=1
xret1 et1 gnd gnd rppd w=1u l=2.815u b=9

* n1 clamp
* n1 feeds nothing. while the loop slews up on a supply ramp, xq4 and xqg1 are cut off and
* n1 rose to vcc, 1.52 v over e1 at skew_hot. the diode holds n1 within a vbe of ca. at
* balance n1 sits within 50 mv of ca, so the diode carries no current.
xqcl n1 n1 ca gnd npn13G2 Nx=1

* headroom guard
* below about 2.2 V at 85 C and 1.95 V at -40 C, ca falls to vr and xqg1 steers the tail
* to the lowering side. the cell then holds ca there and fails low while the comparator still
* has room. without the 20 kohm this inner loop oscillated at 1.6 to 1.8 V.
xqg1 n1 vr eg gnd npn13G2 Nx=1
xreg eg e1 gnd rppd w=0.5u l=19.19u b=1

* shunt stage on fb
* xq5r compares against a half-tail replica of the balanced comparator output
xq5 fb n3 e2 gnd npn13G2 Nx=1
xq5r c5 nr e2 gnd npn13G2 Nx=1
* half-tail unit into the comparator's 249 kohm
xrcr_1 vcc nr_1 gnd rppd w=0.5u l=54.205u
xrcr_2 nr_1 nr_2 gnd rppd w=0.5u l=54.205u
xrcr_3 nr_2 nr_3 gnd rppd w=0.5u l=54.205u
xrcr_4 nr_3 nr_4 gnd rppd w=0.5u l=54.205u
xrcr_5 nr_4 nr_5 gnd rppd w=0.5u l=54.205u
xrcr_6 nr_5 nr_6 gnd rppd w=0.5u l=54.205u
xrcr_7 nr_6 nr_7 gnd rppd w=0.5u l=54.205u
xrcr_8 nr_7 nr_8 gnd rppd w=0.5u l=54.205u
xrcr_9 nr_8 nr gnd rppd w=0.5u l=54.205u
xqrd nr nr rd gnd npn13G2 Nx=1
xqr rd rep er gnd npn13G2 Nx=1
xrer er gnd gnd rppd w=1u l=31.63u b=2
* 0.6 pF across xrer puts a zero in the replica path near the loop's crossing. above a few MHz
* the loop closes through this path and the 249 kohm nr, and the zero offsets the pole of nr.
xcer er gnd cap_cmim w=20u l=20u
xq5d vcc vcc c5 gnd npn13G2 Nx=1
* 33 kohm tail sinks more than xrp feeds at 2.25 V, which holds fb down while the supply ramps
xr2 e2 gnd gnd rppd w=0.5u l=21.085u b=2
* 65 kohm keeps fb clear of the supply down to 1.8 V at -40 C. 95 kohm let the cell oscillate there.
xrp vcc fb gnd rppd w=0.5u l=42.09u b=2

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
xrx vcc na gnd rppd w=0.5u l=59.565u b=48
xqna na na nr gnd npn13G2 Nx=1
xqaw vcc na n3 gnd npn13G2 Nx=1

* vbias follower
xqdf vcc vcc cf gnd npn13G2 Nx=1
xqf cf fb vbias gnd npn13G2 Nx=1
xqsf1 vbias rep esf1 gnd npn13G2 Nx=1
xresf1 esf1 gnd gnd rppd w=1u l=2.815u b=9
xqsf2 vbias rep esf2 gnd npn13G2 Nx=1
xresf2 esf2 gnd gnd rppd w=1u l=2.815u b=9
xqsf3 vbias rep esf3 gnd npn13G2 Nx=1
xresf3 esf3 gnd gnd rppd w=1u l=2.815u b=9
xqsf4 vbias rep esf4 gnd npn13G2 Nx=1
xresf4 esf4 gnd gnd rppd w=1u l=2.815u b=9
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
xrevt1 evt1 gnd gnd rppd w=1u l=2.815u b=9
* 2 pF keeps the base ripple of one tail off the other
xct vtail gnd cap_cmim w=36.51u l=36.51u

* start-up
* 200 kohm runs the stack at about 1.5 uA a unit at 2.5 V, which starts the cell from 1.8 V at -40 C
xrd vcc s gnd rppd w=0.5u l=55.6u b=6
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
