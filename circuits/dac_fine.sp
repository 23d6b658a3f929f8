.subckt dac_fine band0 band1 band2 band3 band4 tout0 tout1 tout2 tout3 tout4 tout5 tout6 tmid0
+ tmid1 tmid2 tmid3 tmid4 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4 toff5 toff6 toff7 mout0
+ mout1 mout2 mout3 mout4 mout5 mout6 mmid0 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7 moff1
+ moff2 moff3 moff4 moff5 moff6 moff7 low0 low1 low2 low3 low4 low5 low6 low7 low0_b low1_b
+ low2_b low3_b low4_b low5_b low6_b low7_b prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7
+ prop0_b prop1_b prop2_b prop3_b prop4_b prop5_b prop6_b prop7_b iref ictl vdd vss
* BAND REPLICA
* A copy of dac_band's sinks sets the fine reference, so no fine code reaches back into its
* own reference. Its base has 10 fingers against the band base's 22, so the fine span grows
* faster than the band current. That holds the LSB as a share of the ring frequency nearly
* flat over the bands, because the ring's gain falls as its current rises.
xrbase nrbase iref vss vss sg13_lv_nmos w=5u l=2u ng=10  $ 10 fingers against the band base's 22
xrbaseon fref vdd nrbase vss sg13_lv_nmos w=1u l=0.13u
xrsink0 nr0 iref vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xrsink1 nr1 iref vss vss sg13_lv_nmos w=1u l=2u ng=2
xrsink2 nr2 iref vss vss sg13_lv_nmos w=2u l=2u ng=4
xrsink3 nr3 iref vss vss sg13_lv_nmos w=4u l=2u ng=8
xrsink4 nr4 iref vss vss sg13_lv_nmos w=8u l=2u ng=16
xrswitch0 fref band0 nr0 vss sg13_lv_nmos w=0.3u l=0.13u
xrswitch1 fref band1 nr1 vss sg13_lv_nmos w=0.3u l=0.13u
xrswitch2 fref band2 nr2 vss sg13_lv_nmos w=0.5u l=0.13u
xrswitch3 fref band3 nr3 vss sg13_lv_nmos w=1u l=0.13u
xrswitch4 fref band4 nr4 vss sg13_lv_nmos w=2u l=0.13u
xfref fref fref vdd vdd sg13_lv_pmos w=128u l=4u ng=16  $ four top elements, so one element is a quarter of the replica current

* BIASES
xnbcopy nbias fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2  $ half an element
xnbias nbias nbias vss vss sg13_lv_nmos w=6u l=1u  $ sits near the output diode at mid code
xn3copy nlow fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xnlow nlow nlow vss vss sg13_lv_nmos w=24u l=1u ng=4  $ four times nbias, about 60 mV lower
xvbcsink vbc nbias vss vss sg13_lv_nmos w=6u l=1u
xvbc vbc vbc vdd vdd sg13_lv_pmos w=1u l=1.5u  $ W/L a sixth of a half element leaves it about 0.2 V

* TOP ELEMENTS
xelement0 e0 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4  $ 2048 LSB each, long for output resistance
xelement1 e1 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xelement2 e2 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xelement3 e3 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xelement4 e4 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xelement5 e5 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xelement6 e6 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xelement7 e7 fref vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode0 c0 vbc e0 vdd sg13_lv_pmos w=64u l=4u ng=8  $ holds the element drain whatever the route
xcascode1 c1 vbc e1 vdd sg13_lv_pmos w=64u l=4u ng=8
xcascode2 c2 vbc e2 vdd sg13_lv_pmos w=64u l=4u ng=8
xcascode3 c3 vbc e3 vdd sg13_lv_pmos w=64u l=4u ng=8
xcascode4 c4 vbc e4 vdd sg13_lv_pmos w=64u l=4u ng=8
xcascode5 c5 vbc e5 vdd sg13_lv_pmos w=64u l=4u ng=8
xcascode6 c6 vbc e6 vdd sg13_lv_pmos w=64u l=4u ng=8
xcascode7 c7 vbc e7 vdd sg13_lv_pmos w=64u l=4u ng=8

* PEDESTALS
xpedout pout fref vdd vdd sg13_lv_pmos w=64u l=4u ng=8  $ two elements keep the output diode fast at code 0
xpedoutc out vbc pout vdd sg13_lv_pmos w=128u l=4u ng=16
xpeddump pdump fref vdd vdd sg13_lv_pmos w=64u l=4u ng=8
xpeddumpc dump vbc pdump vdd sg13_lv_pmos w=128u l=4u ng=16

* TOP ROUTER
xtout0 c0 tout0 out vss sg13_lv_nmos w=1u l=0.13u
xtmid0 c0 tmid0 s2 vss sg13_lv_nmos w=2u l=0.13u
xtout1 c1 tout1 out vss sg13_lv_nmos w=1u l=0.13u
xtoff1 c1 toff1 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid1 c1 tmid1 s2 vss sg13_lv_nmos w=2u l=0.13u
xtout2 c2 tout2 out vss sg13_lv_nmos w=1u l=0.13u
xtoff2 c2 toff2 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid2 c2 tmid2 s2 vss sg13_lv_nmos w=2u l=0.13u
xtout3 c3 tout3 out vss sg13_lv_nmos w=1u l=0.13u
xtoff3 c3 toff3 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid3 c3 tmid3 s2 vss sg13_lv_nmos w=2u l=0.13u
xtout4 c4 tout4 out vss sg13_lv_nmos w=1u l=0.13u
xtoff4 c4 toff4 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid4 c4 tmid4 s2 vss sg13_lv_nmos w=2u l=0.13u
xtout5 c5 tout5 out vss sg13_lv_nmos w=1u l=0.13u
xtoff5 c5 toff5 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid5 c5 tmid5 s2 vss sg13_lv_nmos w=2u l=0.13u
xtout6 c6 tout6 out vss sg13_lv_nmos w=1u l=0.13u
xtoff6 c6 toff6 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid6 c6 tmid6 s2 vss sg13_lv_nmos w=2u l=0.13u
xtoff7 c7 toff7 dump vss sg13_lv_nmos w=1u l=0.13u
xtmid7 c7 tmid7 s2 vss sg13_lv_nmos w=2u l=0.13u

* MIDDLE SPLITTER
xpart0 m0 nbias s2 s2 sg13_lv_pmos w=8u l=2u  $ 256 LSB each, weak inversion for headroom
xpart1 m1 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpart2 m2 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpart3 m3 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpart4 m4 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpart5 m5 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpart6 m6 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpart7 m7 nbias s2 s2 sg13_lv_pmos w=8u l=2u
xpartend dump nbias s2 s2 sg13_lv_pmos w=0.5u l=8u  $ about 4 LSB, never routed, keeps every top step positive

* MIDDLE ROUTER
xmout0 m0 mout0 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid0 m0 mmid0 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmout1 m1 mout1 out vss sg13_lv_nmos w=0.3u l=0.13u
xmoff1 m1 moff1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid1 m1 mmid1 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmout2 m2 mout2 out vss sg13_lv_nmos w=0.3u l=0.13u
xmoff2 m2 moff2 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid2 m2 mmid2 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmout3 m3 mout3 out vss sg13_lv_nmos w=0.3u l=0.13u
xmoff3 m3 moff3 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid3 m3 mmid3 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmout4 m4 mout4 out vss sg13_lv_nmos w=0.3u l=0.13u
xmoff4 m4 moff4 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid4 m4 mmid4 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmout5 m5 mout5 out vss sg13_lv_nmos w=0.3u l=0.13u
xmoff5 m5 moff5 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid5 m5 mmid5 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmout6 m6 mout6 out vss sg13_lv_nmos w=0.3u l=0.13u
xmoff6 m6 moff6 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid6 m6 mmid6 s3 vss sg13_lv_nmos w=0.6u l=0.13u
xmoff7 m7 moff7 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid7 m7 mmid7 s3 vss sg13_lv_nmos w=0.6u l=0.13u

* LOW SPLITTER
* Binary on the low bits, one unit finger throughout, so weights hold across corners.
xlow0 n0 nlow s3 s3 sg13_lv_pmos w=2u l=4u ng=1  $ unit sized for the carry of 128 under mismatch
xlow1 n1 nlow s3 s3 sg13_lv_pmos w=4u l=4u ng=2
xlow2 n2 nlow s3 s3 sg13_lv_pmos w=8u l=4u ng=4
xlow3 n3 nlow s3 s3 sg13_lv_pmos w=16u l=4u ng=8
xlow4 n4 nlow s3 s3 sg13_lv_pmos w=32u l=4u ng=16
xlow5 n5 nlow s3 s3 sg13_lv_pmos w=64u l=4u ng=32
xlow6 n6 nlow s3 s3 sg13_lv_pmos w=128u l=4u ng=64
xlow7 n7 nlow s3 s3 sg13_lv_pmos w=256u l=4u ng=128
xlowend dump nlow s3 s3 sg13_lv_pmos w=6u l=4u ng=3  $ three units, never routed, so every carry clears the mismatch by about 2 LSB
xlowon0 n0 low0 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff0 n0 low0_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon1 n1 low1 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff1 n1 low1_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon2 n2 low2 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff2 n2 low2_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon3 n3 low3 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff3 n3 low3_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon4 n4 low4 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff4 n4 low4_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon5 n5 low5 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff5 n5 low5_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon6 n6 low6 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff6 n6 low6_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xlowon7 n7 low7 out vss sg13_lv_nmos w=0.3u l=0.13u
xlowoff7 n7 low7_b dump vss sg13_lv_nmos w=0.3u l=0.13u

* PROPORTIONAL CELLS
xpropcopy sp fref vdd vdd sg13_lv_pmos w=4u l=4u  $ half a finger of the reference, 256 LSB
xprop0 q0 nlow sp sp sg13_lv_pmos w=2u l=4u ng=1  $ same unit as the low splitter
xprop1 q1 nlow sp sp sg13_lv_pmos w=4u l=4u ng=2
xprop2 q2 nlow sp sp sg13_lv_pmos w=8u l=4u ng=4
xprop3 q3 nlow sp sp sg13_lv_pmos w=16u l=4u ng=8
xprop4 q4 nlow sp sp sg13_lv_pmos w=32u l=4u ng=16
xprop5 q5 nlow sp sp sg13_lv_pmos w=64u l=4u ng=32
xprop6 q6 nlow sp sp sg13_lv_pmos w=128u l=4u ng=64
xprop7 q7 nlow sp sp sg13_lv_pmos w=256u l=4u ng=128
xpropend dump nlow sp sp sg13_lv_pmos w=2u l=4u  $ one unit, so the cells carry 1 to 128 LSB
xpropon0 q0 prop0 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff0 q0 prop0_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon1 q1 prop1 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff1 q1 prop1_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon2 q2 prop2 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff2 q2 prop2_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon3 q3 prop3 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff3 q3 prop3_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon4 q4 prop4 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff4 q4 prop4_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon5 q5 prop5 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff5 q5 prop5_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon6 q6 prop6 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff6 q6 prop6_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon7 q7 prop7 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff7 q7 prop7_b dump vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT
xoutdiode out out vss vss sg13_lv_nmos w=40u l=0.5u ng=8  $ weak inversion keeps the routers' low end near 0.25 V
xdumpdiode dump dump vss vss sg13_lv_nmos w=40u l=0.5u ng=8  $ matches the output diode at mid code
xoutput ictl out vss vss sg13_lv_nmos w=10u l=0.5u ng=2  $ a quarter of the diode, which also scales switch charge down
.ends
