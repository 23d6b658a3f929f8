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
xnbcopy nbias fref vdd vdd sg13_lv_pmos w=256u l=2u ng=32  $ two elements' current, so nbias recovers from the parts' kick within a hold
xnbias nbias nbias vss vss sg13_lv_nmos w=48u l=2u ng=32  $ puts s2 about 0.18 V above the parts' drains
xnlcopy nlow fref vdd vdd sg13_lv_pmos w=256u l=2u ng=32  $ as nbias, because s3 kicks nlow through the splitter's gates
xnlow nlow nlow vss vss sg13_lv_nmos w=2560u l=1u ng=256  $ wide, so s3 sits about 0.2 V above the output diode and 0.18 V below the parts' drains
xnpcopy nprop fref vdd vdd sg13_lv_pmos w=64u l=2u ng=8
xnprop nprop nprop vss vss sg13_lv_nmos w=64u l=1u ng=32  $ on its own, so a carry on s3 does not move the proportional cells
xvbcopy vbc fref vdd vdd sg13_lv_pmos w=256u l=2u ng=32  $ as nbias, for the cascodes' kick at a top boundary
xvbc vbc vbc vss vss sg13_lv_nmos w=24u l=4u ng=4  $ about 0.54 V, which leaves each element about 0.25 V and its cascode 0.12 V on the middle route

* TOP ELEMENTS
* Each element has its own cascode, so its current does not follow the level of its route.
xelement0 e0 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16  $ 2048 LSB, about 61 uA at band 16
xelement1 e1 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement2 e2 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement3 e3 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement4 e4 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement5 e5 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement6 e6 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xelement7 e7 fref vdd vdd sg13_lv_pmos w=128u l=2u ng=16
xcascode0 c0 vbc e0 e0 sg13_lv_pmos w=128u l=0.5u ng=16  $ short, so its gate load on vbc stays small
xcascode1 c1 vbc e1 e1 sg13_lv_pmos w=128u l=0.5u ng=16
xcascode2 c2 vbc e2 e2 sg13_lv_pmos w=128u l=0.5u ng=16
xcascode3 c3 vbc e3 e3 sg13_lv_pmos w=128u l=0.5u ng=16
xcascode4 c4 vbc e4 e4 sg13_lv_pmos w=128u l=0.5u ng=16
xcascode5 c5 vbc e5 e5 sg13_lv_pmos w=128u l=0.5u ng=16
xcascode6 c6 vbc e6 e6 sg13_lv_pmos w=128u l=0.5u ng=16
xcascode7 c7 vbc e7 e7 sg13_lv_pmos w=128u l=0.5u ng=16

* PEDESTALS
xpedout out fref vdd vdd sg13_lv_pmos w=224u l=2u ng=28  $ about 5 uA at ictl at code 0, as before, so the band centring holds
xpeddump dump fref vdd vdd sg13_lv_pmos w=224u l=2u ng=28
xpedouth eo fref vdd vdd sg13_lv_pmos w=32u l=2u ng=4  $ keeps the output common gate on at code 0
xpeddumph ed fref vdd vdd sg13_lv_pmos w=32u l=2u ng=4

* COMMON GATES
* The routes to out and dump each pass a common gate with its gate on vss, so the cascodes'
* drains move by only a few tens of mV when an element is steered between them. A bias node
* in place of vss would be kicked through the gates' own capacitance.
xgateout out vss eo vdd sg13_lv_pmos w=80u l=0.13u ng=8
xgatedump dump vss ed vdd sg13_lv_pmos w=80u l=0.13u ng=8

* TOP ROUTER
* Each route is two PMOS in series that conduct only while the element's other two lines are
* low, and the end elements have one PMOS of twice the length a route. The middle route goes
* straight to the splitter's source s2. Every switch has its well at its source.
xtout0 eo tmid0 c0 c0 sg13_lv_pmos w=16u l=0.26u ng=2  $ wide, so the middle route drops only about 30 mV below the cascode
xtmid0 s2 tout0 c0 c0 sg13_lv_pmos w=16u l=0.26u ng=2
xtouta1 ro1 tmid1 c1 c1 sg13_lv_pmos w=16u l=0.13u ng=2
xtoutb1 eo toff1 ro1 ro1 sg13_lv_pmos w=16u l=0.13u ng=2
xtmida1 rm1 tout1 c1 c1 sg13_lv_pmos w=16u l=0.13u ng=2
xtmidb1 s2 toff1 rm1 rm1 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffa1 rd1 tout1 c1 c1 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffb1 ed tmid1 rd1 rd1 sg13_lv_pmos w=16u l=0.13u ng=2
xtouta2 ro2 tmid2 c2 c2 sg13_lv_pmos w=16u l=0.13u ng=2
xtoutb2 eo toff2 ro2 ro2 sg13_lv_pmos w=16u l=0.13u ng=2
xtmida2 rm2 tout2 c2 c2 sg13_lv_pmos w=16u l=0.13u ng=2
xtmidb2 s2 toff2 rm2 rm2 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffa2 rd2 tout2 c2 c2 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffb2 ed tmid2 rd2 rd2 sg13_lv_pmos w=16u l=0.13u ng=2
xtouta3 ro3 tmid3 c3 c3 sg13_lv_pmos w=16u l=0.13u ng=2
xtoutb3 eo toff3 ro3 ro3 sg13_lv_pmos w=16u l=0.13u ng=2
xtmida3 rm3 tout3 c3 c3 sg13_lv_pmos w=16u l=0.13u ng=2
xtmidb3 s2 toff3 rm3 rm3 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffa3 rd3 tout3 c3 c3 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffb3 ed tmid3 rd3 rd3 sg13_lv_pmos w=16u l=0.13u ng=2
xtouta4 ro4 tmid4 c4 c4 sg13_lv_pmos w=16u l=0.13u ng=2
xtoutb4 eo toff4 ro4 ro4 sg13_lv_pmos w=16u l=0.13u ng=2
xtmida4 rm4 tout4 c4 c4 sg13_lv_pmos w=16u l=0.13u ng=2
xtmidb4 s2 toff4 rm4 rm4 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffa4 rd4 tout4 c4 c4 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffb4 ed tmid4 rd4 rd4 sg13_lv_pmos w=16u l=0.13u ng=2
xtouta5 ro5 tmid5 c5 c5 sg13_lv_pmos w=16u l=0.13u ng=2
xtoutb5 eo toff5 ro5 ro5 sg13_lv_pmos w=16u l=0.13u ng=2
xtmida5 rm5 tout5 c5 c5 sg13_lv_pmos w=16u l=0.13u ng=2
xtmidb5 s2 toff5 rm5 rm5 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffa5 rd5 tout5 c5 c5 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffb5 ed tmid5 rd5 rd5 sg13_lv_pmos w=16u l=0.13u ng=2
xtouta6 ro6 tmid6 c6 c6 sg13_lv_pmos w=16u l=0.13u ng=2
xtoutb6 eo toff6 ro6 ro6 sg13_lv_pmos w=16u l=0.13u ng=2
xtmida6 rm6 tout6 c6 c6 sg13_lv_pmos w=16u l=0.13u ng=2
xtmidb6 s2 toff6 rm6 rm6 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffa6 rd6 tout6 c6 c6 sg13_lv_pmos w=16u l=0.13u ng=2
xtoffb6 ed tmid6 rd6 rd6 sg13_lv_pmos w=16u l=0.13u ng=2
xtmid7 s2 toff7 c7 c7 sg13_lv_pmos w=16u l=0.26u ng=2
xtoff7 ed tmid7 c7 c7 sg13_lv_pmos w=16u l=0.26u ng=2

* MIDDLE SPLITTER
xpart0 m0 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8  $ 256 LSB, long for a flat current near 0.18 V
xpart1 m1 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpart2 m2 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpart3 m3 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpart4 m4 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpart5 m5 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpart6 m6 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpart7 m7 nbias s2 s2 sg13_lv_pmos w=64u l=2u ng=8
xpartend dump nbias s2 s2 sg13_lv_pmos w=0.15u l=2u  $ about half an LSB, never routed, keeps every top step positive

* MIDDLE ROUTER
* The same PMOS pairs as the top router, with their gates on vss while on. Each carries one
* part in saturation, so the part's drain sits near 0.63 V on every route and the part
* carries the same current into out, dump or the low splitter. Twice the minimum length
* keeps the pairs of one part matched to a few mV.
xmout0 out mmid0 m0 m0 sg13_lv_pmos w=2u l=0.52u
xmmid0 s3 mout0 m0 m0 sg13_lv_pmos w=2u l=0.52u
xmouta1 po1 mmid1 m1 m1 sg13_lv_pmos w=2u l=0.26u
xmoutb1 out moff1 po1 po1 sg13_lv_pmos w=2u l=0.26u
xmmida1 pm1 mout1 m1 m1 sg13_lv_pmos w=2u l=0.26u
xmmidb1 s3 moff1 pm1 pm1 sg13_lv_pmos w=2u l=0.26u
xmoffa1 pd1 mout1 m1 m1 sg13_lv_pmos w=2u l=0.26u
xmoffb1 dump mmid1 pd1 pd1 sg13_lv_pmos w=2u l=0.26u
xmouta2 po2 mmid2 m2 m2 sg13_lv_pmos w=2u l=0.26u
xmoutb2 out moff2 po2 po2 sg13_lv_pmos w=2u l=0.26u
xmmida2 pm2 mout2 m2 m2 sg13_lv_pmos w=2u l=0.26u
xmmidb2 s3 moff2 pm2 pm2 sg13_lv_pmos w=2u l=0.26u
xmoffa2 pd2 mout2 m2 m2 sg13_lv_pmos w=2u l=0.26u
xmoffb2 dump mmid2 pd2 pd2 sg13_lv_pmos w=2u l=0.26u
xmouta3 po3 mmid3 m3 m3 sg13_lv_pmos w=2u l=0.26u
xmoutb3 out moff3 po3 po3 sg13_lv_pmos w=2u l=0.26u
xmmida3 pm3 mout3 m3 m3 sg13_lv_pmos w=2u l=0.26u
xmmidb3 s3 moff3 pm3 pm3 sg13_lv_pmos w=2u l=0.26u
xmoffa3 pd3 mout3 m3 m3 sg13_lv_pmos w=2u l=0.26u
xmoffb3 dump mmid3 pd3 pd3 sg13_lv_pmos w=2u l=0.26u
xmouta4 po4 mmid4 m4 m4 sg13_lv_pmos w=2u l=0.26u
xmoutb4 out moff4 po4 po4 sg13_lv_pmos w=2u l=0.26u
xmmida4 pm4 mout4 m4 m4 sg13_lv_pmos w=2u l=0.26u
xmmidb4 s3 moff4 pm4 pm4 sg13_lv_pmos w=2u l=0.26u
xmoffa4 pd4 mout4 m4 m4 sg13_lv_pmos w=2u l=0.26u
xmoffb4 dump mmid4 pd4 pd4 sg13_lv_pmos w=2u l=0.26u
xmouta5 po5 mmid5 m5 m5 sg13_lv_pmos w=2u l=0.26u
xmoutb5 out moff5 po5 po5 sg13_lv_pmos w=2u l=0.26u
xmmida5 pm5 mout5 m5 m5 sg13_lv_pmos w=2u l=0.26u
xmmidb5 s3 moff5 pm5 pm5 sg13_lv_pmos w=2u l=0.26u
xmoffa5 pd5 mout5 m5 m5 sg13_lv_pmos w=2u l=0.26u
xmoffb5 dump mmid5 pd5 pd5 sg13_lv_pmos w=2u l=0.26u
xmouta6 po6 mmid6 m6 m6 sg13_lv_pmos w=2u l=0.26u
xmoutb6 out moff6 po6 po6 sg13_lv_pmos w=2u l=0.26u
xmmida6 pm6 mout6 m6 m6 sg13_lv_pmos w=2u l=0.26u
xmmidb6 s3 moff6 pm6 pm6 sg13_lv_pmos w=2u l=0.26u
xmoffa6 pd6 mout6 m6 m6 sg13_lv_pmos w=2u l=0.26u
xmoffb6 dump mmid6 pd6 pd6 sg13_lv_pmos w=2u l=0.26u
xmmid7 s3 moff7 m7 m7 sg13_lv_pmos w=2u l=0.52u
xmoff7 dump mmid7 m7 m7 sg13_lv_pmos w=2u l=0.52u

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
xlowend dump nlow s3 s3 sg13_lv_pmos w=3u l=4u  $ three quarters of a unit, never routed, keeps every middle step positive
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
xoutdiode out out vss vss sg13_lv_nmos w=740u l=0.5u ng=74  $ wide, so out sits near 0.25 V in weak inversion, and 37 to 1 keeps the span at ictl near 15 uA
xdumpdiode dump dump vss vss sg13_lv_nmos w=740u l=0.5u ng=74  $ matches the output diode at mid code
xoutput ictl out vss vss sg13_lv_nmos w=20u l=0.5u ng=2  $ a 37th of the diode, which divides every switch charge by 37
.ends
