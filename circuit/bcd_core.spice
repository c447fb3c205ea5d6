.subckt bcd_core rfin emitter colp coln vbias vcasc vcc gnd

* input snubber
* 50 ohm and 100 fF damp the emitter pad resonance near 18 GHz
xrsn rfin sn gnd rppd w=4u l=0.5u
xcsn sn gnd cap_cmim w=8.1u l=8.1u

* input
* 10 pF dc block, also part of the input resonance
xcin rfin b1 cap_cmim w=81.6u l=81.6u
* 5 kohm is the 160 kohm unit base feed over 32 units
xrb1 vbias b1 gnd rppd w=0.5u l=9.57u
* 0.39 pF to the foot of re1 sets re(zin) = wt*l1 = 50 ohm
* together with the charge of q1 and the wiring on b1
xc1 emitter b1 cap_cmim w=16u l=16u

* q1 as 32 units at 125 uA
* 64 ohm a unit makes re1 2 ohm
xq1_01 c1 b1 e1_01 gnd npn13G2 Nx=1
xre1_01 e1_01 emitter gnd rppd w=4u l=0.72u
xq1_02 c1 b1 e1_02 gnd npn13G2 Nx=1
xre1_02 e1_02 emitter gnd rppd w=4u l=0.72u
xq1_03 c1 b1 e1_03 gnd npn13G2 Nx=1
xre1_03 e1_03 emitter gnd rppd w=4u l=0.72u
xq1_04 c1 b1 e1_04 gnd npn13G2 Nx=1
xre1_04 e1_04 emitter gnd rppd w=4u l=0.72u
xq1_05 c1 b1 e1_05 gnd npn13G2 Nx=1
xre1_05 e1_05 emitter gnd rppd w=4u l=0.72u
xq1_06 c1 b1 e1_06 gnd npn13G2 Nx=1
xre1_06 e1_06 emitter gnd rppd w=4u l=0.72u
xq1_07 c1 b1 e1_07 gnd npn13G2 Nx=1
xre1_07 e1_07 emitter gnd rppd w=4u l=0.72u
xq1_08 c1 b1 e1_08 gnd npn13G2 Nx=1
xre1_08 e1_08 emitter gnd rppd w=4u l=0.72u
xq1_09 c1 b1 e1_09 gnd npn13G2 Nx=1
xre1_09 e1_09 emitter gnd rppd w=4u l=0.72u
xq1_10 c1 b1 e1_10 gnd npn13G2 Nx=1
xre1_10 e1_10 emitter gnd rppd w=4u l=0.72u
xq1_11 c1 b1 e1_11 gnd npn13G2 Nx=1
xre1_11 e1_11 emitter gnd rppd w=4u l=0.72u
xq1_12 c1 b1 e1_12 gnd npn13G2 Nx=1
xre1_12 e1_12 emitter gnd rppd w=4u l=0.72u
xq1_13 c1 b1 e1_13 gnd npn13G2 Nx=1
xre1_13 e1_13 emitter gnd rppd w=4u l=0.72u
xq1_14 c1 b1 e1_14 gnd npn13G2 Nx=1
xre1_14 e1_14 emitter gnd rppd w=4u l=0.72u
xq1_15 c1 b1 e1_15 gnd npn13G2 Nx=1
xre1_15 e1_15 emitter gnd rppd w=4u l=0.72u
xq1_16 c1 b1 e1_16 gnd npn13G2 Nx=1
xre1_16 e1_16 emitter gnd rppd w=4u l=0.72u
xq1_17 c1 b1 e1_17 gnd npn13G2 Nx=1
xre1_17 e1_17 emitter gnd rppd w=4u l=0.72u
xq1_18 c1 b1 e1_18 gnd npn13G2 Nx=1
xre1_18 e1_18 emitter gnd rppd w=4u l=0.72u
xq1_19 c1 b1 e1_19 gnd npn13G2 Nx=1
xre1_19 e1_19 emitter gnd rppd w=4u l=0.72u
xq1_20 c1 b1 e1_20 gnd npn13G2 Nx=1
xre1_20 e1_20 emitter gnd rppd w=4u l=0.72u
xq1_21 c1 b1 e1_21 gnd npn13G2 Nx=1
xre1_21 e1_21 emitter gnd rppd w=4u l=0.72u
xq1_22 c1 b1 e1_22 gnd npn13G2 Nx=1
xre1_22 e1_22 emitter gnd rppd w=4u l=0.72u
xq1_23 c1 b1 e1_23 gnd npn13G2 Nx=1
xre1_23 e1_23 emitter gnd rppd w=4u l=0.72u
xq1_24 c1 b1 e1_24 gnd npn13G2 Nx=1
xre1_24 e1_24 emitter gnd rppd w=4u l=0.72u
xq1_25 c1 b1 e1_25 gnd npn13G2 Nx=1
xre1_25 e1_25 emitter gnd rppd w=4u l=0.72u
xq1_26 c1 b1 e1_26 gnd npn13G2 Nx=1
xre1_26 e1_26 emitter gnd rppd w=4u l=0.72u
xq1_27 c1 b1 e1_27 gnd npn13G2 Nx=1
xre1_27 e1_27 emitter gnd rppd w=4u l=0.72u
xq1_28 c1 b1 e1_28 gnd npn13G2 Nx=1
xre1_28 e1_28 emitter gnd rppd w=4u l=0.72u
xq1_29 c1 b1 e1_29 gnd npn13G2 Nx=1
xre1_29 e1_29 emitter gnd rppd w=4u l=0.72u
xq1_30 c1 b1 e1_30 gnd npn13G2 Nx=1
xre1_30 e1_30 emitter gnd rppd w=4u l=0.72u
xq1_31 c1 b1 e1_31 gnd npn13G2 Nx=1
xre1_31 e1_31 emitter gnd rppd w=4u l=0.72u
xq1_32 c1 b1 e1_32 gnd npn13G2 Nx=1
xre1_32 e1_32 emitter gnd rppd w=4u l=0.72u

* q2
* Nx=10 keeps the rb and re noise low
xq2 colp b e2 gnd npn13G2 Nx=10
* 30 ohm dilutes q1 and q3 mismatch and quiets q2
xre2 e2 c1 gnd rppd w=8u l=0.65u
* 180 fF to the foot of re2 for a current gain of 10 at 2.44 GHz
xc2 b c1 cap_cmim w=10.9u l=10.9u

* balance
* the collector-base junctions of q2 and q4 load node b, which then follows the q4 side.
* four nx=8 dummies add the same junction from colp to b, so the correction tracks the
* hbt corner and the collector bias as the error does. four more on coln alone give
* coln the same collector-substrate load. 32 fingers centre the extracted ip within
* 0.08 dB over the corners, 30 left skew_hot at 0.15 dB.
xqbal1 colp b b gnd npn13G2 Nx=8
xqbal2 colp b b gnd npn13G2 Nx=8
xqbal3 colp b b gnd npn13G2 Nx=8
xqbal4 colp b b gnd npn13G2 Nx=8
xqcs1 coln coln coln gnd npn13G2 Nx=8
xqcs2 coln coln coln gnd npn13G2 Nx=8
xqcs3 coln coln coln gnd npn13G2 Nx=8
xqcs4 coln coln coln gnd npn13G2 Nx=8

* 10 kohm node b feed, which carries only the q2 and q4 base currents
xrb vcasc b gnd rppd w=0.5u l=19.42u

* q3 as 32 units at the q1 current
* 72 ohm a unit is 64 ohm plus the dc drop of l1 under q1, which q3 does not see
xq3_01 e4 b3 e3_01 gnd npn13G2 Nx=1
xre3_01 e3_01 gnd gnd rppd w=4u l=0.84u
xq3_02 e4 b3 e3_02 gnd npn13G2 Nx=1
xre3_02 e3_02 gnd gnd rppd w=4u l=0.84u
xq3_03 e4 b3 e3_03 gnd npn13G2 Nx=1
xre3_03 e3_03 gnd gnd rppd w=4u l=0.84u
xq3_04 e4 b3 e3_04 gnd npn13G2 Nx=1
xre3_04 e3_04 gnd gnd rppd w=4u l=0.84u
xq3_05 e4 b3 e3_05 gnd npn13G2 Nx=1
xre3_05 e3_05 gnd gnd rppd w=4u l=0.84u
xq3_06 e4 b3 e3_06 gnd npn13G2 Nx=1
xre3_06 e3_06 gnd gnd rppd w=4u l=0.84u
xq3_07 e4 b3 e3_07 gnd npn13G2 Nx=1
xre3_07 e3_07 gnd gnd rppd w=4u l=0.84u
xq3_08 e4 b3 e3_08 gnd npn13G2 Nx=1
xre3_08 e3_08 gnd gnd rppd w=4u l=0.84u
xq3_09 e4 b3 e3_09 gnd npn13G2 Nx=1
xre3_09 e3_09 gnd gnd rppd w=4u l=0.84u
xq3_10 e4 b3 e3_10 gnd npn13G2 Nx=1
xre3_10 e3_10 gnd gnd rppd w=4u l=0.84u
xq3_11 e4 b3 e3_11 gnd npn13G2 Nx=1
xre3_11 e3_11 gnd gnd rppd w=4u l=0.84u
xq3_12 e4 b3 e3_12 gnd npn13G2 Nx=1
xre3_12 e3_12 gnd gnd rppd w=4u l=0.84u
xq3_13 e4 b3 e3_13 gnd npn13G2 Nx=1
xre3_13 e3_13 gnd gnd rppd w=4u l=0.84u
xq3_14 e4 b3 e3_14 gnd npn13G2 Nx=1
xre3_14 e3_14 gnd gnd rppd w=4u l=0.84u
xq3_15 e4 b3 e3_15 gnd npn13G2 Nx=1
xre3_15 e3_15 gnd gnd rppd w=4u l=0.84u
xq3_16 e4 b3 e3_16 gnd npn13G2 Nx=1
xre3_16 e3_16 gnd gnd rppd w=4u l=0.84u
xq3_17 e4 b3 e3_17 gnd npn13G2 Nx=1
xre3_17 e3_17 gnd gnd rppd w=4u l=0.84u
xq3_18 e4 b3 e3_18 gnd npn13G2 Nx=1
xre3_18 e3_18 gnd gnd rppd w=4u l=0.84u
xq3_19 e4 b3 e3_19 gnd npn13G2 Nx=1
xre3_19 e3_19 gnd gnd rppd w=4u l=0.84u
xq3_20 e4 b3 e3_20 gnd npn13G2 Nx=1
xre3_20 e3_20 gnd gnd rppd w=4u l=0.84u
xq3_21 e4 b3 e3_21 gnd npn13G2 Nx=1
xre3_21 e3_21 gnd gnd rppd w=4u l=0.84u
xq3_22 e4 b3 e3_22 gnd npn13G2 Nx=1
xre3_22 e3_22 gnd gnd rppd w=4u l=0.84u
xq3_23 e4 b3 e3_23 gnd npn13G2 Nx=1
xre3_23 e3_23 gnd gnd rppd w=4u l=0.84u
xq3_24 e4 b3 e3_24 gnd npn13G2 Nx=1
xre3_24 e3_24 gnd gnd rppd w=4u l=0.84u
xq3_25 e4 b3 e3_25 gnd npn13G2 Nx=1
xre3_25 e3_25 gnd gnd rppd w=4u l=0.84u
xq3_26 e4 b3 e3_26 gnd npn13G2 Nx=1
xre3_26 e3_26 gnd gnd rppd w=4u l=0.84u
xq3_27 e4 b3 e3_27 gnd npn13G2 Nx=1
xre3_27 e3_27 gnd gnd rppd w=4u l=0.84u
xq3_28 e4 b3 e3_28 gnd npn13G2 Nx=1
xre3_28 e3_28 gnd gnd rppd w=4u l=0.84u
xq3_29 e4 b3 e3_29 gnd npn13G2 Nx=1
xre3_29 e3_29 gnd gnd rppd w=4u l=0.84u
xq3_30 e4 b3 e3_30 gnd npn13G2 Nx=1
xre3_30 e3_30 gnd gnd rppd w=4u l=0.84u
xq3_31 e4 b3 e3_31 gnd npn13G2 Nx=1
xre3_31 e3_31 gnd gnd rppd w=4u l=0.84u
xq3_32 e4 b3 e3_32 gnd npn13G2 Nx=1
xre3_32 e3_32 gnd gnd rppd w=4u l=0.84u
* 5 kohm as xrb1
xrb3 vbias b3 gnd rppd w=0.5u l=9.57u
* 1 pF holds the q3 base at ac ground against its feed noise and the coupling from b1
xcb3 b3 gnd cap_cmim w=26u l=26u

* array end dummies
* ten npn13G2 units with their resistors close the q1 and q3 rows, so the edge units see the same neighbours,
* and one holds the centre of the array
xqdum_01 gnd gnd edum_01 gnd npn13G2 Nx=1
xredum_01 edum_01 gnd gnd rppd w=4u l=0.72u
xqdum_02 gnd gnd edum_02 gnd npn13G2 Nx=1
xredum_02 edum_02 gnd gnd rppd w=4u l=0.72u
xqdum_03 gnd gnd edum_03 gnd npn13G2 Nx=1
xredum_03 edum_03 gnd gnd rppd w=4u l=0.72u
xqdum_04 gnd gnd edum_04 gnd npn13G2 Nx=1
xredum_04 edum_04 gnd gnd rppd w=4u l=0.72u
xqdum_05 gnd gnd edum_05 gnd npn13G2 Nx=1
xredum_05 edum_05 gnd gnd rppd w=4u l=0.72u
xqdum_06 gnd gnd edum_06 gnd npn13G2 Nx=1
xredum_06 edum_06 gnd gnd rppd w=4u l=0.72u
xqdum_07 gnd gnd edum_07 gnd npn13G2 Nx=1
xredum_07 edum_07 gnd gnd rppd w=4u l=0.72u
xqdum_08 gnd gnd edum_08 gnd npn13G2 Nx=1
xredum_08 edum_08 gnd gnd rppd w=4u l=0.72u
xqdum_09 gnd gnd edum_09 gnd npn13G2 Nx=1
xredum_09 edum_09 gnd gnd rppd w=4u l=0.72u
xqdum_10 gnd gnd edum_10 gnd npn13G2 Nx=1
xredum_10 edum_10 gnd gnd rppd w=4u l=0.72u
xqdum_11 gnd gnd edum_11 gnd npn13G2 Nx=1
xredum_11 edum_11 gnd gnd rppd w=4u l=0.72u

* 10 pF on e4 lowers the base impedance of q4
xc0 e4 gnd cap_cmim w=81.6u l=81.6u

* q4, a copy of q2
xq4 coln b e4r gnd npn13G2 Nx=10
xre4 e4r e4 gnd rppd w=8u l=0.65u
xc4 b e4 cap_cmim w=10.9u l=10.9u

* loads
* 80 ohm for about 22 dB with the buffer
* 6.5 um wide for 5.1 mA at fast on the contact bars
xrlp vl colp gnd rppd w=6.5u l=1.735u
xrln vl coln gnd rppd w=6.5u l=1.735u
* 20 ohm common resistor, which drops 0.48 V ptat with the loads at 27 C.
* 35 ohm left q2 and q4 forward biased by 0.09 V at 2.25 V and 85 C, and the tails reach
* 1.43 V collector to emitter at 2.75 V and -40 C with 20 ohm. 12 um wide for 10.2 mA at fast.
xrcm vcc vl gnd rppd w=12u l=0.655u
* 3 pF holds vl at ac ground from well below the band
xcvl vl gnd cap_cmim w=45u l=45u
.ends bcd_core
