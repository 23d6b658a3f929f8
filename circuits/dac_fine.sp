.subckt dac_fine band0 band1 band2 band3 band4 tout0 tout1 tout2 tout3 tout4 tout5 tout6 tmid0
+ tmid1 tmid2 tmid3 tmid4 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4 toff5 toff6 toff7 mout0
+ mout1 mout2 mout3 mout4 mout5 mout6 mmid0 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7 moff1
+ moff2 moff3 moff4 moff5 moff6 moff7 low0 low1 low2 low3 low4 low5 low6 low7 low0_b low1_b
+ low2_b low3_b low4_b low5_b low6_b low7_b prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7
+ prop0_b prop1_b prop2_b prop3_b prop4_b prop5_b prop6_b prop7_b iref ictl vdd vss

* BAND REPLICA
* A copy of dac_band's sinks sets the fine reference, so no fine code reaches back into its
* own reference. Its base has 10 fingers for every 22 of the band base, so the fine span grows
* faster than the band current. That holds the LSB as a share of the ring frequency nearly
* flat over the bands, because the ring's gain falls as its current rises.
xrbase nrbase iref vss vss sg13_lv_nmos w=40u l=2u ng=80  $ eight copies of 10 fingers against the band base's 22
xrbaseon fref vdd nrbase vss sg13_lv_nmos w=8u l=0.13u ng=8
xrsink0 nr0 iref vss vss sg13_lv_nmos w=4u l=2u ng=8
xrsink1 nr1 iref vss vss sg13_lv_nmos w=8u l=2u ng=16
xrsink2 nr2 iref vss vss sg13_lv_nmos w=16u l=2u ng=32
xrsink3 nr3 iref vss vss sg13_lv_nmos w=32u l=2u ng=64
xrsink4 nr4 iref vss vss sg13_lv_nmos w=64u l=2u ng=128
xrswitch0 fref band0 nr0 vss sg13_lv_nmos w=2.4u l=0.13u
xrswitch1 fref band1 nr1 vss sg13_lv_nmos w=2.4u l=0.13u
xrswitch2 fref band2 nr2 vss sg13_lv_nmos w=4u l=0.13u
xrswitch3 fref band3 nr3 vss sg13_lv_nmos w=8u l=0.13u
xrswitch4 fref band4 nr4 vss sg13_lv_nmos w=16u l=0.13u ng=2
xfref fref fref vdd vdd sg13_lv_pmos w=472u l=2u ng=64  $ eight times the replica current, so fref recovers from the element drains' kick within a hold

* BIASES
xnbcopy nbias fref vdd vdd sg13_lv_pmos w=64u l=2u ng=8  $ eight times the first bias current, to recover fast after a boundary
xnbias nbias nbias vss vss sg13_lv_nmos w=64u l=1u ng=32  $ with the parts in weak inversion, puts s2 about 0.1 V above s3
xnlcopy nlow fref vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xnlow nlow nlow vss vss sg13_lv_nmos w=64u l=1u ng=32  $ puts s3 about 0.15 V above the output diode
xnpcopy nprop fref vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xnprop nprop nprop vss vss sg13_lv_nmos w=64u l=1u ng=32  $ as nlow, on its own, so a carry on s3 does not move the proportional cells

* TOP ELEMENTS
xelement0 c0 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16  $ 2048 LSB, about 61 uA at band 16
xelement1 c1 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement2 c2 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement3 c3 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement4 c4 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement5 c5 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement6 c6 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement7 c7 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16

* PEDESTALS
xpedout out fref vdd vdd sg13_lv_pmos w=224u l=2u ng=28  $ about 5 uA at ictl at code 0, as before, so the band centring holds
xpeddump dump fref vdd vdd sg13_lv_pmos w=224u l=2u ng=28
xpedouth eo fref vdd vdd sg13_lv_pmos w=32u l=2u ng=4  $ keeps the output common gate on at code 0
xpeddumph ed fref vdd vdd sg13_lv_pmos w=32u l=2u ng=4

* COMMON GATES
* The routes to out, the middle splitter and dump each pass a common gate, so an element's
* drain sits near 0.8 V on every route and moves only by the few tens of mV between eo, em
* and ed when it is steered. The PMOS switches are strong that high. The gates are tied to vss
* rather than to a bias, because a bias node that the sources kick through the gates' own
* capacitance takes far longer than a hold to recover.
xgateout out vss eo vdd sg13_lv_pmos w=80u l=0.13u ng=8  $ eight times the middle gate, so eo stays below em up to code 16383
xgatemid s2 vss em vdd sg13_lv_pmos w=10u l=0.13u ng=1  $ minimum length keeps the common gate fast
xgatedump dump vss ed vdd sg13_lv_pmos w=80u l=0.13u ng=8

* TOP ROUTER
* Each route is two PMOS in series that conduct only while the element's other two lines are
* low. Every switch has its well at its source, which takes off the body effect.
xtout0 eo tmid0 c0 c0 sg13_lv_pmos w=2u l=0.13u
xtmid0 em tout0 c0 c0 sg13_lv_pmos w=2u l=0.13u
xtouta1 ro1 tmid1 c1 c1 sg13_lv_pmos w=2u l=0.13u
xtoutb1 eo toff1 ro1 ro1 sg13_lv_pmos w=2u l=0.13u
xtmida1 rm1 tout1 c1 c1 sg13_lv_pmos w=2u l=0.13u
xtmidb1 em toff1 rm1 rm1 sg13_lv_pmos w=2u l=0.13u
xtoffa1 rd1 tout1 c1 c1 sg13_lv_pmos w=2u l=0.13u
xtoffb1 ed tmid1 rd1 rd1 sg13_lv_pmos w=2u l=0.13u
xtouta2 ro2 tmid2 c2 c2 sg13_lv_pmos w=2u l=0.13u
xtoutb2 eo toff2 ro2 ro2 sg13_lv_pmos w=2u l=0.13u
xtmida2 rm2 tout2 c2 c2 sg13_lv_pmos w=2u l=0.13u
xtmidb2 em toff2 rm2 rm2 sg13_lv_pmos w=2u l=0.13u
xtoffa2 rd2 tout2 c2 c2 sg13_lv_pmos w=2u l=0.13u
xtoffb2 ed tmid2 rd2 rd2 sg13_lv_pmos w=2u l=0.13u
xtouta3 ro3 tmid3 c3 c3 sg13_lv_pmos w=2u l=0.13u
xtoutb3 eo toff3 ro3 ro3 sg13_lv_pmos w=2u l=0.13u
xtmida3 rm3 tout3 c3 c3 sg13_lv_pmos w=2u l=0.13u
xtmidb3 em toff3 rm3 rm3 sg13_lv_pmos w=2u l=0.13u
xtoffa3 rd3 tout3 c3 c3 sg13_lv_pmos w=2u l=0.13u
xtoffb3 ed tmid3 rd3 rd3 sg13_lv_pmos w=2u l=0.13u
xtouta4 ro4 tmid4 c4 c4 sg13_lv_pmos w=2u l=0.13u
xtoutb4 eo toff4 ro4 ro4 sg13_lv_pmos w=2u l=0.13u
xtmida4 rm4 tout4 c4 c4 sg13_lv_pmos w=2u l=0.13u
xtmidb4 em toff4 rm4 rm4 sg13_lv_pmos w=2u l=0.13u
xtoffa4 rd4 tout4 c4 c4 sg13_lv_pmos w=2u l=0.13u
xtoffb4 ed tmid4 rd4 rd4 sg13_lv_pmos w=2u l=0.13u
xtouta5 ro5 tmid5 c5 c5 sg13_lv_pmos w=2u l=0.13u
xtoutb5 eo toff5 ro5 ro5 sg13_lv_pmos w=2u l=0.13u
xtmida5 rm5 tout5 c5 c5 sg13_lv_pmos w=2u l=0.13u
xtmidb5 em toff5 rm5 rm5 sg13_lv_pmos w=2u l=0.13u
xtoffa5 rd5 tout5 c5 c5 sg13_lv_pmos w=2u l=0.13u
xtoffb5 ed tmid5 rd5 rd5 sg13_lv_pmos w=2u l=0.13u
xtouta6 ro6 tmid6 c6 c6 sg13_lv_pmos w=2u l=0.13u
xtoutb6 eo toff6 ro6 ro6 sg13_lv_pmos w=2u l=0.13u
xtmida6 rm6 tout6 c6 c6 sg13_lv_pmos w=2u l=0.13u
xtmidb6 em toff6 rm6 rm6 sg13_lv_pmos w=2u l=0.13u
xtoffa6 rd6 tout6 c6 c6 sg13_lv_pmos w=2u l=0.13u
xtoffb6 ed tmid6 rd6 rd6 sg13_lv_pmos w=2u l=0.13u
xtmid7 em toff7 c7 c7 sg13_lv_pmos w=2u l=0.13u
xtoff7 ed tmid7 c7 c7 sg13_lv_pmos w=2u l=0.13u

* MIDDLE SPLITTER
xpart0 m0 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2  $ 256 LSB, weak inversion for headroom
xpart1 m1 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpart2 m2 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpart3 m3 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpart4 m4 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpart5 m5 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpart6 m6 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpart7 m7 nbias s2 s2 sg13_lv_pmos w=16u l=0.5u ng=2
xpartend dump nbias s2 s2 sg13_lv_pmos w=1u l=2u  $ about a 64th of a part, never routed, keeps every top step positive

* MIDDLE ROUTER
xmout0 m0 mout0 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid0 m0 mmid0 s3 vss sg13_lv_nmos w=4u l=0.13u  $ wide, because its source sits near 0.56 V and a part feeding s3 has only about 0.1 V to spare
xmout1 m1 mout1 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid1 m1 mmid1 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff1 m1 moff1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmout2 m2 mout2 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid2 m2 mmid2 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff2 m2 moff2 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmout3 m3 mout3 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid3 m3 mmid3 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff3 m3 moff3 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmout4 m4 mout4 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid4 m4 mmid4 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff4 m4 moff4 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmout5 m5 mout5 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid5 m5 mmid5 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff5 m5 moff5 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmout6 m6 mout6 out vss sg13_lv_nmos w=0.3u l=0.13u
xmmid6 m6 mmid6 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff6 m6 moff6 dump vss sg13_lv_nmos w=0.3u l=0.13u
xmmid7 m7 mmid7 s3 vss sg13_lv_nmos w=4u l=0.13u
xmoff7 m7 moff7 dump vss sg13_lv_nmos w=0.3u l=0.13u

* LOW SPLITTER
* A dummy on each diode, driven by the complement, takes back the charge that a switch's gate
* puts there, because the complements switch on the same edge.
xlow0 n0 nlow s3 s3 sg13_lv_pmos w=4u l=4u ng=1  $ 16 um2, sized for the carry of 128 under mismatch
xlow1 n1 nlow s3 s3 sg13_lv_pmos w=8u l=4u ng=2
xlow2 n2 nlow s3 s3 sg13_lv_pmos w=16u l=4u ng=4
xlow3 n3 nlow s3 s3 sg13_lv_pmos w=32u l=4u ng=8
xlow4 n4 nlow s3 s3 sg13_lv_pmos w=64u l=4u ng=16
xlow5 n5 nlow s3 s3 sg13_lv_pmos w=132u l=4u ng=33  $ one unit over binary, so the carry of 32 is 2 LSB
xlow6 n6 nlow s3 s3 sg13_lv_pmos w=268u l=4u ng=67  $ carry of 64 at 3 LSB, where a binary one fell below zero under mismatch
xlow7 n7 nlow s3 s3 sg13_lv_pmos w=540u l=4u ng=135  $ carry of 128 at 4 LSB
xlowend dump nlow s3 s3 sg13_lv_pmos w=12u l=4u ng=3  $ three units, never routed, so every middle step clears the mismatch by about 2 LSB
xlowon0 n0 low0 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff0 n0 low0_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout0 out low0_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump0 dump low0 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon1 n1 low1 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff1 n1 low1_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout1 out low1_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump1 dump low1 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon2 n2 low2 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff2 n2 low2_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout2 out low2_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump2 dump low2 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon3 n3 low3 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff3 n3 low3_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout3 out low3_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump3 dump low3 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon4 n4 low4 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff4 n4 low4_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout4 out low4_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump4 dump low4 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon5 n5 low5 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff5 n5 low5_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout5 out low5_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump5 dump low5 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon6 n6 low6 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff6 n6 low6_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout6 out low6_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump6 dump low6 dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowon7 n7 low7 out vss sg13_lv_nmos w=0.6u l=0.13u
xlowoff7 n7 low7_b dump vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummyout7 out low7_b out vss sg13_lv_nmos w=0.6u l=0.13u
xlowdummydump7 dump low7 dump vss sg13_lv_nmos w=0.6u l=0.13u

* PROPORTIONAL CELLS
xpropcopy sp fref vdd vdd sg13_lv_pmos w=16u l=2u ng=2  $ 256 LSB
xprop0 q0 nprop sp sp sg13_lv_pmos w=2u l=1u ng=1  $ unit LSB, short, so a cell recovers fast from its own switch charge
xprop1 q1 nprop sp sp sg13_lv_pmos w=4u l=1u ng=2
xprop2 q2 nprop sp sp sg13_lv_pmos w=8u l=1u ng=4
xprop3 q3 nprop sp sp sg13_lv_pmos w=16u l=1u ng=8
xprop4 q4 nprop sp sp sg13_lv_pmos w=32u l=1u ng=16
xprop5 q5 nprop sp sp sg13_lv_pmos w=64u l=1u ng=32
xprop6 q6 nprop sp sp sg13_lv_pmos w=128u l=1u ng=64
xprop7 q7 nprop sp sp sg13_lv_pmos w=256u l=1u ng=128
xpropend dump nprop sp sp sg13_lv_pmos w=2u l=1u  $ one unit, so the cells carry 1 to 128 LSB
xpropon0 q0 prop0 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff0 q0 prop0_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout0 out prop0_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump0 dump prop0 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon1 q1 prop1 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff1 q1 prop1_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout1 out prop1_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump1 dump prop1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon2 q2 prop2 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff2 q2 prop2_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout2 out prop2_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump2 dump prop2 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon3 q3 prop3 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff3 q3 prop3_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout3 out prop3_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump3 dump prop3 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon4 q4 prop4 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff4 q4 prop4_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout4 out prop4_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump4 dump prop4 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon5 q5 prop5 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff5 q5 prop5_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout5 out prop5_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump5 dump prop5 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon6 q6 prop6 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff6 q6 prop6_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout6 out prop6_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump6 dump prop6 dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropon7 q7 prop7 out vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff7 q7 prop7_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummyout7 out prop7_b out vss sg13_lv_nmos w=0.3u l=0.13u
xpropdummydump7 dump prop7 dump vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT
xoutdiode out out vss vss sg13_lv_nmos w=160u l=0.5u ng=32  $ weak inversion keeps the switches' low end near 0.3 V
xdumpdiode dump dump vss vss sg13_lv_nmos w=160u l=0.5u ng=32  $ matches the output diode at mid code
xoutput ictl out vss vss sg13_lv_nmos w=5u l=0.5u  $ a 32nd of the diode, which divides every switch charge by 32
.ends
