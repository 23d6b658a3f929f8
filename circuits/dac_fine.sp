.subckt dac_fine band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6 int7
+ int8 int9 int10 int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 iref ictl
+ vdd vss

* BAND REPLICA
* A copy of dac_band's sinks sets the fine reference, so no fine code reaches back into its
* own reference. Its base has 10 fingers against the band base's 22, so the
* fine span grows faster than the band current. That holds the LSB as a share of the ring
* frequency nearly flat over the bands, because the ring's gain falls as its current rises.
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
xfref fref fref vdd vdd sg13_lv_pmos w=128u l=4u ng=16  $ eight elements, so one element is an eighth of the replica current

* BIASES
xnbcopy nbias fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2  $ one element current
xnbias nbias nbias vss vss sg13_lv_nmos w=6u l=1u  $ sits near the output diode at mid code
xn3copy nlow fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xnlow nlow nlow vss vss sg13_lv_nmos w=24u l=1u ng=4  $ four times nbias, about 60 mV lower
xvbcsink vbc nbias vss vss sg13_lv_nmos w=6u l=1u
xvbc vbc vbc vdd vdd sg13_lv_pmos w=1u l=1.5u  $ W/L a sixth of the element leaves it about 0.2 V

* COARSE ELEMENTS
xelement0 e0 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2  $ 1024 LSB each, long for output resistance
xelement1 e1 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement2 e2 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement3 e3 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement4 e4 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement5 e5 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement6 e6 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement7 e7 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement8 e8 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement9 e9 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement10 e10 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement11 e11 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement12 e12 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement13 e13 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement14 e14 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xelement15 e15 fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xcascode0 c0 vbc e0 vdd sg13_lv_pmos w=32u l=4u ng=4  $ holds the element drain whatever the route
xcascode1 c1 vbc e1 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode2 c2 vbc e2 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode3 c3 vbc e3 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode4 c4 vbc e4 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode5 c5 vbc e5 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode6 c6 vbc e6 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode7 c7 vbc e7 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode8 c8 vbc e8 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode9 c9 vbc e9 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode10 c10 vbc e10 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode11 c11 vbc e11 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode12 c12 vbc e12 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode13 c13 vbc e13 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode14 c14 vbc e14 vdd sg13_lv_pmos w=32u l=4u ng=4
xcascode15 c15 vbc e15 vdd sg13_lv_pmos w=32u l=4u ng=4

* PEDESTALS
xpedout pout fref vdd vdd sg13_lv_pmos w=64u l=4u ng=8  $ four elements keep the output diode fast at code 0
xpedoutc out vbc pout vdd sg13_lv_pmos w=128u l=4u ng=16
xpeddump pdump fref vdd vdd sg13_lv_pmos w=64u l=4u ng=8
xpeddumpc dump vbc pdump vdd sg13_lv_pmos w=128u l=4u ng=16

* COARSE ROUTER
* Elements below fine[13:10] go to out, the element at it feeds the middle splitter and the
* rest go to dump. Each element's own current is divided below it, so the step at every
* coarse boundary is positive whatever the element mismatch.
xcoarse0 out int10_b c0 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse1 as1_0 int10 c0 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse2 as1_0 int10_b c1 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse3 ad1_0 int10 c1 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse4 ao1_1 int10_b c2 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse5 as1_1 int10 c2 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse6 as1_1 int10_b c3 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse7 ad2_0 int10 c3 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse8 ao2_1 int10_b c4 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse9 as1_2 int10 c4 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse10 as1_2 int10_b c5 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse11 ad1_2 int10 c5 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse12 ao1_3 int10_b c6 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse13 as1_3 int10 c6 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse14 as1_3 int10_b c7 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse15 ad3_0 int10 c7 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse16 ao3_1 int10_b c8 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse17 as1_4 int10 c8 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse18 as1_4 int10_b c9 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse19 ad1_4 int10 c9 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse20 ao1_5 int10_b c10 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse21 as1_5 int10 c10 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse22 as1_5 int10_b c11 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse23 ad2_2 int10 c11 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse24 ao2_3 int10_b c12 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse25 as1_6 int10 c12 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse26 as1_6 int10_b c13 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse27 ad1_6 int10 c13 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse28 ao1_7 int10_b c14 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse29 as1_7 int10 c14 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse30 as1_7 int10_b c15 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse31 dump int10 c15 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse32 out int11_b as1_0 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse33 as2_0 int11 as1_0 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse34 out int11_b ad1_0 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse35 ad2_0 int11 ad1_0 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse36 out int11_b ao1_1 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse37 ad2_0 int11 ao1_1 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse38 as2_0 int11_b as1_1 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse39 ad2_0 int11 as1_1 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse40 ao2_1 int11_b as1_2 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse41 as2_1 int11 as1_2 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse42 ao2_1 int11_b ad1_2 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse43 ad3_0 int11 ad1_2 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse44 ao2_1 int11_b ao1_3 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse45 ad3_0 int11 ao1_3 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse46 as2_1 int11_b as1_3 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse47 ad3_0 int11 as1_3 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse48 ao3_1 int11_b as1_4 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse49 as2_2 int11 as1_4 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse50 ao3_1 int11_b ad1_4 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse51 ad2_2 int11 ad1_4 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse52 ao3_1 int11_b ao1_5 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse53 ad2_2 int11 ao1_5 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse54 as2_2 int11_b as1_5 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse55 ad2_2 int11 as1_5 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse56 ao2_3 int11_b as1_6 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse57 as2_3 int11 as1_6 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse58 ao2_3 int11_b ad1_6 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse59 dump int11 ad1_6 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse60 ao2_3 int11_b ao1_7 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse61 dump int11 ao1_7 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse62 as2_3 int11_b as1_7 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse63 dump int11 as1_7 vdd sg13_lv_pmos w=1u l=0.13u
xcoarse64 out int12_b as2_0 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse65 as3_0 int12 as2_0 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse66 out int12_b ad2_0 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse67 ad3_0 int12 ad2_0 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse68 out int12_b ao2_1 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse69 ad3_0 int12 ao2_1 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse70 as3_0 int12_b as2_1 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse71 ad3_0 int12 as2_1 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse72 ao3_1 int12_b as2_2 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse73 as3_1 int12 as2_2 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse74 ao3_1 int12_b ad2_2 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse75 dump int12 ad2_2 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse76 ao3_1 int12_b ao2_3 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse77 dump int12 ao2_3 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse78 as3_1 int12_b as2_3 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse79 dump int12 as2_3 vdd sg13_lv_pmos w=2u l=0.13u
xcoarse80 out int13_b as3_0 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse81 s2 int13 as3_0 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse82 out int13_b ad3_0 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse83 dump int13 ad3_0 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse84 out int13_b ao3_1 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse85 dump int13 ao3_1 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse86 s2 int13_b as3_1 vdd sg13_lv_pmos w=4u l=0.13u
xcoarse87 dump int13 as3_1 vdd sg13_lv_pmos w=4u l=0.13u

* MIDDLE SPLITTER
* The parts share one well at s2, which lowers their threshold and saves headroom.
xpart0 m0 nbias s2 s2 sg13_lv_pmos w=2u l=2u  $ 64 LSB each, weak inversion for headroom
xpart1 m1 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart2 m2 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart3 m3 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart4 m4 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart5 m5 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart6 m6 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart7 m7 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart8 m8 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart9 m9 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart10 m10 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart11 m11 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart12 m12 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart13 m13 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart14 m14 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpart15 m15 nbias s2 s2 sg13_lv_pmos w=2u l=2u
xpartend dump nbias s2 s2 sg13_lv_pmos w=0.5u l=8u  $ about 4 LSB, never routed, keeps every coarse step positive

* MIDDLE ROUTER
* Same routing on fine[9:6]. NMOS switches put every part routed to out or dump at that
* node's voltage, whatever its path. The switches towards s3 carry a PMOS as well, because
* s3 sits too high for an NMOS alone at the slow cold corner.
xmiddle0 m0 int6 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle1 m0 int6_b bs1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle2 bs1_0 int6 m0 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle3 m1 int6 bs1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle4 bs1_0 int6_b m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle5 m1 int6_b bd1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle6 m2 int6 bo1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle7 m2 int6_b bs1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle8 bs1_1 int6 m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle9 m3 int6 bs1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle10 bs1_1 int6_b m3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle11 m3 int6_b bd2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle12 m4 int6 bo2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle13 m4 int6_b bs1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle14 bs1_2 int6 m4 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle15 m5 int6 bs1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle16 bs1_2 int6_b m5 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle17 m5 int6_b bd1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle18 m6 int6 bo1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle19 m6 int6_b bs1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle20 bs1_3 int6 m6 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle21 m7 int6 bs1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle22 bs1_3 int6_b m7 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle23 m7 int6_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle24 m8 int6 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle25 m8 int6_b bs1_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle26 bs1_4 int6 m8 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle27 m9 int6 bs1_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle28 bs1_4 int6_b m9 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle29 m9 int6_b bd1_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle30 m10 int6 bo1_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle31 m10 int6_b bs1_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle32 bs1_5 int6 m10 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle33 m11 int6 bs1_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle34 bs1_5 int6_b m11 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle35 m11 int6_b bd2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle36 m12 int6 bo2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle37 m12 int6_b bs1_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle38 bs1_6 int6 m12 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle39 m13 int6 bs1_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle40 bs1_6 int6_b m13 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle41 m13 int6_b bd1_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle42 m14 int6 bo1_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle43 m14 int6_b bs1_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle44 bs1_7 int6 m14 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle45 m15 int6 bs1_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle46 bs1_7 int6_b m15 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle47 m15 int6_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle48 bs1_0 int7 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle49 bs1_0 int7_b bs2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle50 bs2_0 int7 bs1_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle51 bd1_0 int7 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle52 bd1_0 int7_b bd2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle53 bo1_1 int7 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle54 bo1_1 int7_b bd2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle55 bs1_1 int7 bs2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle56 bs2_0 int7_b bs1_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle57 bs1_1 int7_b bd2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle58 bs1_2 int7 bo2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle59 bs1_2 int7_b bs2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle60 bs2_1 int7 bs1_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle61 bd1_2 int7 bo2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle62 bd1_2 int7_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle63 bo1_3 int7 bo2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle64 bo1_3 int7_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle65 bs1_3 int7 bs2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle66 bs2_1 int7_b bs1_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle67 bs1_3 int7_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle68 bs1_4 int7 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle69 bs1_4 int7_b bs2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle70 bs2_2 int7 bs1_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle71 bd1_4 int7 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle72 bd1_4 int7_b bd2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle73 bo1_5 int7 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle74 bo1_5 int7_b bd2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle75 bs1_5 int7 bs2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle76 bs2_2 int7_b bs1_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle77 bs1_5 int7_b bd2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle78 bs1_6 int7 bo2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle79 bs1_6 int7_b bs2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle80 bs2_3 int7 bs1_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle81 bd1_6 int7 bo2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle82 bd1_6 int7_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle83 bo1_7 int7 bo2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle84 bo1_7 int7_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle85 bs1_7 int7 bs2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle86 bs2_3 int7_b bs1_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle87 bs1_7 int7_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle88 bs2_0 int8 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle89 bs2_0 int8_b bs3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle90 bs3_0 int8 bs2_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle91 bd2_0 int8 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle92 bd2_0 int8_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle93 bo2_1 int8 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle94 bo2_1 int8_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle95 bs2_1 int8 bs3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle96 bs3_0 int8_b bs2_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle97 bs2_1 int8_b bd3_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle98 bs2_2 int8 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle99 bs2_2 int8_b bs3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle100 bs3_1 int8 bs2_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle101 bd2_2 int8 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle102 bd2_2 int8_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle103 bo2_3 int8 bo3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle104 bo2_3 int8_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle105 bs2_3 int8 bs3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle106 bs3_1 int8_b bs2_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle107 bs2_3 int8_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle108 bs3_0 int9 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle109 bs3_0 int9_b s3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle110 s3 int9 bs3_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle111 bd3_0 int9 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle112 bd3_0 int9_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle113 bo3_1 int9 out vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle114 bo3_1 int9_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle115 bs3_1 int9 s3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle116 s3 int9_b bs3_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmiddle117 bs3_1 int9_b dump vss sg13_lv_nmos w=0.3u l=0.13u

* FINE SPLITTER
* Binary on fine[5:0], one unit finger throughout, so weights hold across corners.
xsplit0 n0 nlow s3 s3 sg13_lv_pmos w=2u l=4u ng=1  $ unit sized for the 32 LSB carry under mismatch
xsplit1 n1 nlow s3 s3 sg13_lv_pmos w=4u l=4u ng=2
xsplit2 n2 nlow s3 s3 sg13_lv_pmos w=8u l=4u ng=4
xsplit3 n3 nlow s3 s3 sg13_lv_pmos w=16u l=4u ng=8
xsplit4 n4 nlow s3 s3 sg13_lv_pmos w=32u l=4u ng=16
xsplit5 n5 nlow s3 s3 sg13_lv_pmos w=64u l=4u ng=32
xsplitend dump nlow s3 s3 sg13_lv_pmos w=6u l=4u ng=3  $ three units, never routed, so every carry of 64 clears the splitter's mismatch by about 2 LSB
xon0 n0 int0 out vss sg13_lv_nmos w=0.3u l=0.13u
xoff0 n0 int0_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xon1 n1 int1 out vss sg13_lv_nmos w=0.3u l=0.13u
xoff1 n1 int1_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xon2 n2 int2 out vss sg13_lv_nmos w=0.3u l=0.13u
xoff2 n2 int2_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xon3 n3 int3 out vss sg13_lv_nmos w=0.3u l=0.13u
xoff3 n3 int3_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xon4 n4 int4 out vss sg13_lv_nmos w=0.3u l=0.13u
xoff4 n4 int4_b dump vss sg13_lv_nmos w=0.3u l=0.13u
xon5 n5 int5 out vss sg13_lv_nmos w=0.3u l=0.13u
xoff5 n5 int5_b dump vss sg13_lv_nmos w=0.3u l=0.13u

* COMPLEMENTS
xinvp0 int0_b int0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn0 int0_b int0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp1 int1_b int1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn1 int1_b int1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp2 int2_b int2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn2 int2_b int2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp3 int3_b int3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn3 int3_b int3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp4 int4_b int4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn4 int4_b int4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp5 int5_b int5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn5 int5_b int5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp6 int6_b int6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn6 int6_b int6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp7 int7_b int7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn7 int7_b int7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp8 int8_b int8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn8 int8_b int8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp9 int9_b int9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn9 int9_b int9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp10 int10_b int10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn10 int10_b int10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp11 int11_b int11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn11 int11_b int11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp12 int12_b int12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn12 int12_b int12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvp13 int13_b int13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn13 int13_b int13 vss vss sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT
xoutdiode out out vss vss sg13_lv_nmos w=40u l=0.5u ng=8  $ weak inversion keeps the routers' low end near 0.25 V
xdumpdiode dump dump vss vss sg13_lv_nmos w=40u l=0.5u ng=8  $ matches the output diode at mid code
xoutput ictl out vss vss sg13_lv_nmos w=10u l=0.5u ng=2  $ a quarter of the diode, which also scales switch charge down

* PROPORTIONAL PATH
* Eight binary cells, each steered between ictl and replica, which a holder keeps at ictl's
* level, so no node of the path moves when a cell switches. Every cell is its own copy of
* the cell reference, so no shared node has to settle after a switch.
xpcopy cellref fref vdd vdd sg13_lv_pmos w=1u l=22u  $ about 1/700 of the replica, 64 LSB
xcellref cellref cellref vss vss sg13_lv_nmos w=64u l=8u ng=64  $ 64 units of one 1 um finger
xpropcell0 cell0 cellref vss vss sg13_lv_nmos w=1u l=8u ng=1  $ one finger a unit, so the weights hold
xpropcell1 cell1 cellref vss vss sg13_lv_nmos w=2u l=8u ng=2
xpropcell2 cell2 cellref vss vss sg13_lv_nmos w=4u l=8u ng=4
xpropcell3 cell3 cellref vss vss sg13_lv_nmos w=8u l=8u ng=8
xpropcell4 cell4 cellref vss vss sg13_lv_nmos w=16u l=8u ng=16
xpropcell5 cell5 cellref vss vss sg13_lv_nmos w=32u l=8u ng=32
xpropcell6 cell6 cellref vss vss sg13_lv_nmos w=64u l=8u ng=64
xpropcell7 cell7 cellref vss vss sg13_lv_nmos w=128u l=8u ng=128
xpropon0 ictl prop0 cell0 vss sg13_lv_nmos w=0.3u l=0.13u  $ small, so little charge reaches ictl
xpropon1 ictl prop1 cell1 vss sg13_lv_nmos w=0.3u l=0.13u
xpropon2 ictl prop2 cell2 vss sg13_lv_nmos w=0.3u l=0.13u
xpropon3 ictl prop3 cell3 vss sg13_lv_nmos w=0.3u l=0.13u
xpropon4 ictl prop4 cell4 vss sg13_lv_nmos w=0.3u l=0.13u
xpropon5 ictl prop5 cell5 vss sg13_lv_nmos w=0.6u l=0.13u  $ the high cells are wider, so each drops about as much
xpropon6 ictl prop6 cell6 vss sg13_lv_nmos w=1.2u l=0.13u
xpropon7 ictl prop7 cell7 vss sg13_lv_nmos w=2.4u l=0.13u
xpropoff0 cell0 prop0 replica replica sg13_lv_pmos w=0.6u l=0.13u  $ PMOS with its well at replica needs no complement
xpropoff1 cell1 prop1 replica replica sg13_lv_pmos w=0.6u l=0.13u
xpropoff2 cell2 prop2 replica replica sg13_lv_pmos w=0.6u l=0.13u
xpropoff3 cell3 prop3 replica replica sg13_lv_pmos w=0.6u l=0.13u
xpropoff4 cell4 prop4 replica replica sg13_lv_pmos w=0.6u l=0.13u
xpropoff5 cell5 prop5 replica replica sg13_lv_pmos w=0.6u l=0.13u
xpropoff6 cell6 prop6 replica replica sg13_lv_pmos w=0.6u l=0.13u
xpropoff7 cell7 prop7 replica replica sg13_lv_pmos w=0.6u l=0.13u

* REPLICA HOLDER
* A two-stage follower holds replica at ictl's level. Its capacitor sets the dominant
* pole and takes the cells' switching charge while the loop follows.
xhcopy hbias fref vdd vdd sg13_lv_pmos w=16u l=4u ng=2  $ one element current, its own, so the holder never touches nbias
xhbias hbias hbias vss vss sg13_lv_nmos w=6u l=1u  $ as xnbias
xtail hold_tail hbias vss vss sg13_lv_nmos w=6u l=1u  $ one element current into the pair
xin1 hold_out ictl hold_tail vss sg13_lv_nmos w=10u l=2u  $ long, for gain
xin2 hold_mirror replica hold_tail vss sg13_lv_nmos w=10u l=2u
xmir1 hold_out hold_mirror vdd vdd sg13_lv_pmos w=2u l=2u  $ half the tail current each
xmir2 hold_mirror hold_mirror vdd vdd sg13_lv_pmos w=2u l=2u
xhold replica hold_out vdd vdd sg13_lv_pmos w=4u l=2u  $ twice the mirror for twice its current, which keeps the offset small
xholdsink replica hbias vss vss sg13_lv_nmos w=6u l=1u  $ one element, so the cells move the hold current by a sixteenth at most
xreplicacap replica vss cap_cmim w=50u l=50u  $ about 3.7 pF
.ends
