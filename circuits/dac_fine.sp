.subckt dac_fine band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7
+ iref ictl vdd vss

* BAND REPLICA
* A copy of dac_band's sinks sets the fine reference, so no fine code reaches back into its
* own reference. Its base has 10 fingers against the band base's 22, so the fine span grows
* faster than the band current. That holds the LSB as a share of the ring frequency nearly
* flat over the bands, because the ring's gain falls as its current rises.
xrbase nrbase iref vss vss sg13_lv_nmos w=5u l=2u ng=10  $ 10 fingers against the band base's 22
xrbaseon fref vdd nrbase vss sg13_lv_nmos w=1u l=0.13u
xrsink0 nr0 iref vss vss sg13_lv_nmos w=0.5u l=2u ng=1  $ the band DAC's own finger
xrsink1 nr1 iref vss vss sg13_lv_nmos w=1u l=2u ng=2
xrsink2 nr2 iref vss vss sg13_lv_nmos w=2u l=2u ng=4
xrsink3 nr3 iref vss vss sg13_lv_nmos w=4u l=2u ng=8
xrsink4 nr4 iref vss vss sg13_lv_nmos w=8u l=2u ng=16
xrswitch0 fref band0 nr0 vss sg13_lv_nmos w=0.3u l=0.13u  $ switches scaled so each drops a few mV
xrswitch1 fref band1 nr1 vss sg13_lv_nmos w=0.3u l=0.13u
xrswitch2 fref band2 nr2 vss sg13_lv_nmos w=0.5u l=0.13u
xrswitch3 fref band3 nr3 vss sg13_lv_nmos w=1u l=0.13u
xrswitch4 fref band4 nr4 vss sg13_lv_nmos w=2u l=0.13u
xfref fref fref vdd vdd sg13_lv_pmos w=128u l=4u ng=16  $ the replica diode, 32 squares against one element copy's 2

* REFERENCES
xncopy nref fref vdd vdd sg13_lv_pmos w=8u l=4u  $ a sixteenth of the replica, one element
xnref nref nref vss vss sg13_lv_nmos w=20u l=10u ng=2  $ same device as an element, so the elements copy it one to one
xcascopy vcas fref vdd vdd sg13_lv_pmos w=8u l=4u  $ one element current
xcasdiode vcas vcas vss vss sg13_lv_nmos w=2u l=4u  $ a quarter of the cascode's W/L, puts the element drains near 0.15 V
xglcopy vgl fref vdd vdd sg13_lv_pmos w=0.5u l=16u  $ about 1/1000 of the replica, enough to hold the gate line
xgl vgl vgl dump vss sg13_lv_nmos w=160u l=4u ng=16  $ wide against the leaf's density, so the leaf drains sit about 50 mV above sl

* DUMP HOLDER
xtail otail nref vss vss sg13_lv_nmos w=20u l=10u ng=2  $ one element current into the pair
xin1 oout ictl otail vss sg13_lv_nmos w=10u l=2u  $ long, for gain
xin2 omir dump otail vss sg13_lv_nmos w=10u l=2u
xmir1 oout omir vdd vdd sg13_lv_pmos w=2u l=2u  $ same density as the hold device, which keeps the systematic offset small
xmir2 omir omir vdd vdd sg13_lv_pmos w=2u l=2u
xhold dump oout vdd vdd sg13_lv_pmos w=2u l=2u  $ sources the leaf and proportional dump current
xholdsink dump nref vss vss sg13_lv_nmos w=20u l=10u ng=2  $ one element keeps the hold device near the mirror's density at every code
xcomp oout dump cap_cmim w=10u l=10u  $ about 0.15 pF Miller capacitor, sets the holder's bandwidth
xspill spill spill vdd vdd sg13_lv_pmos w=8u l=1u  $ takes the rerouted elements and parts, whose drains are cascoded
xspillsink spill nref vss vss sg13_lv_nmos w=2.5u l=10u  $ keeps spill biased at full code

* PEDESTAL
xpedestal0 ictl nref vss vss sg13_lv_nmos w=20u l=10u ng=2  $ two elements always on, the ring's range at code 0
xpedestal1 ictl nref vss vss sg13_lv_nmos w=20u l=10u ng=2

* TOP ELEMENTS
xelement0 e0 nref vss vss sg13_lv_nmos w=20u l=10u ng=2  $ 2048 LSB each, long for output resistance
xcascode0 an0_0 vcas e0 vss sg13_lv_nmos w=40u l=10u ng=4  $ holds the element drain whatever the route
xelement1 e1 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode1 an0_1 vcas e1 vss sg13_lv_nmos w=40u l=10u ng=4
xelement2 e2 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode2 an0_2 vcas e2 vss sg13_lv_nmos w=40u l=10u ng=4
xelement3 e3 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode3 an0_3 vcas e3 vss sg13_lv_nmos w=40u l=10u ng=4
xelement4 e4 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode4 an0_4 vcas e4 vss sg13_lv_nmos w=40u l=10u ng=4
xelement5 e5 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode5 an0_5 vcas e5 vss sg13_lv_nmos w=40u l=10u ng=4
xelement6 e6 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode6 an0_6 vcas e6 vss sg13_lv_nmos w=40u l=10u ng=4
xelement7 e7 nref vss vss sg13_lv_nmos w=20u l=10u ng=2
xcascode7 an0_7 vcas e7 vss sg13_lv_nmos w=40u l=10u ng=4
xtop0 ictl int11 an0_0 vss sg13_lv_nmos w=1u l=0.13u  $ 1 um keeps the drop of three switches in series near 10 mV
xtop1 ictl int12 an1_0 vss sg13_lv_nmos w=1u l=0.13u
xtop2 ictl int13 an2_0 vss sg13_lv_nmos w=1u l=0.13u
xtop3 sb int13_b an2_0 vss sg13_lv_nmos w=1u l=0.13u
xtop4 an2_0 int12_b an1_0 vss sg13_lv_nmos w=1u l=0.13u
xtop5 an1_0 int11_b an0_0 vss sg13_lv_nmos w=1u l=0.13u
xtop6 an1_0 int11 an0_1 vss sg13_lv_nmos w=1u l=0.13u
xtop7 ictl int12 an1_1 vss sg13_lv_nmos w=1u l=0.13u
xtop8 ictl int13 an2_1 vss sg13_lv_nmos w=1u l=0.13u
xtop9 spill int13_b an2_1 vss sg13_lv_nmos w=1u l=0.13u
xtop10 an2_1 int12_b an1_1 vss sg13_lv_nmos w=1u l=0.13u
xtop11 an1_1 int11_b an0_1 vss sg13_lv_nmos w=1u l=0.13u
xtop12 an1_1 int11 an0_2 vss sg13_lv_nmos w=1u l=0.13u
xtop13 an2_0 int12 an1_2 vss sg13_lv_nmos w=1u l=0.13u
xtop14 an2_1 int12_b an1_2 vss sg13_lv_nmos w=1u l=0.13u
xtop15 an1_2 int11_b an0_2 vss sg13_lv_nmos w=1u l=0.13u
xtop16 an1_2 int11 an0_3 vss sg13_lv_nmos w=1u l=0.13u
xtop17 an2_1 int12 an1_3 vss sg13_lv_nmos w=1u l=0.13u
xtop18 an2_1 int12_b an1_3 vss sg13_lv_nmos w=1u l=0.13u
xtop19 an1_3 int11_b an0_3 vss sg13_lv_nmos w=1u l=0.13u
xtop20 an1_3 int11 an0_4 vss sg13_lv_nmos w=1u l=0.13u
xtop21 an2_1 int12 an1_4 vss sg13_lv_nmos w=1u l=0.13u
xtop22 sb int13 an2_2 vss sg13_lv_nmos w=1u l=0.13u
xtop23 spill int13_b an2_2 vss sg13_lv_nmos w=1u l=0.13u
xtop24 an2_2 int12_b an1_4 vss sg13_lv_nmos w=1u l=0.13u
xtop25 an1_4 int11_b an0_4 vss sg13_lv_nmos w=1u l=0.13u
xtop26 an1_4 int11 an0_5 vss sg13_lv_nmos w=1u l=0.13u
xtop27 an2_1 int12 an1_5 vss sg13_lv_nmos w=1u l=0.13u
xtop28 spill int12_b an1_5 vss sg13_lv_nmos w=1u l=0.13u
xtop29 an1_5 int11_b an0_5 vss sg13_lv_nmos w=1u l=0.13u
xtop30 an1_5 int11 an0_6 vss sg13_lv_nmos w=1u l=0.13u
xtop31 an2_2 int12 an1_6 vss sg13_lv_nmos w=1u l=0.13u
xtop32 spill int12_b an1_6 vss sg13_lv_nmos w=1u l=0.13u
xtop33 an1_6 int11_b an0_6 vss sg13_lv_nmos w=1u l=0.13u
xtop34 an1_6 int11 an0_7 vss sg13_lv_nmos w=1u l=0.13u
xtop35 spill int11_b an0_7 vss sg13_lv_nmos w=1u l=0.13u

* MIDDLE PARTS
xpart0 pc0 vgl sb vss sg13_lv_nmos w=1.2u l=10u  $ 256 LSB each, density 17 times the cascode's for about 0.1 V across it
xpartcascode0 bn0_0 vgl pc0 vss sg13_lv_nmos w=16u l=4u ng=2  $ keeps the part's drain fixed while its route moves between sl and ictl
xpart1 pc1 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode1 bn0_1 vgl pc1 vss sg13_lv_nmos w=16u l=4u ng=2
xpart2 pc2 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode2 bn0_2 vgl pc2 vss sg13_lv_nmos w=16u l=4u ng=2
xpart3 pc3 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode3 bn0_3 vgl pc3 vss sg13_lv_nmos w=16u l=4u ng=2
xpart4 pc4 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode4 bn0_4 vgl pc4 vss sg13_lv_nmos w=16u l=4u ng=2
xpart5 pc5 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode5 bn0_5 vgl pc5 vss sg13_lv_nmos w=16u l=4u ng=2
xpart6 pc6 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode6 bn0_6 vgl pc6 vss sg13_lv_nmos w=16u l=4u ng=2
xpart7 pc7 vgl sb vss sg13_lv_nmos w=1.2u l=10u
xpartcascode7 bn0_7 vgl pc7 vss sg13_lv_nmos w=16u l=4u ng=2
xmiddle0 ictl int8 bn0_0 vss sg13_lv_nmos w=0.3u l=0.13u  $ small, so little charge reaches ictl
xmiddle1 ictl int9 bn1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle2 ictl int10 bn2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle3 sl int10_b bn2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle4 bn2_0 int9_b bn1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle5 bn1_0 int8_b bn0_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle6 bn1_0 int8 bn0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle7 ictl int9 bn1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle8 ictl int10 bn2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle9 spill int10_b bn2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle10 bn2_1 int9_b bn1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle11 bn1_1 int8_b bn0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle12 bn1_1 int8 bn0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle13 bn2_0 int9 bn1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle14 bn2_1 int9_b bn1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle15 bn1_2 int8_b bn0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle16 bn1_2 int8 bn0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle17 bn2_1 int9 bn1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle18 bn2_1 int9_b bn1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle19 bn1_3 int8_b bn0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle20 bn1_3 int8 bn0_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle21 bn2_1 int9 bn1_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle22 sl int10 bn2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle23 spill int10_b bn2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle24 bn2_2 int9_b bn1_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle25 bn1_4 int8_b bn0_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle26 bn1_4 int8 bn0_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle27 bn2_1 int9 bn1_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle28 spill int9_b bn1_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle29 bn1_5 int8_b bn0_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle30 bn1_5 int8 bn0_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle31 bn2_2 int9 bn1_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle32 spill int9_b bn1_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle33 bn1_6 int8_b bn0_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle34 bn1_6 int8 bn0_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmiddle35 spill int8_b bn0_7 vss sg13_lv_nmos w=0.3u l=0.13u

* LEAF SPLITTER
xleaf0 leaf0 vgl sl vss sg13_lv_nmos w=2u l=15u ng=1  $ one 2 um by 15 um finger a unit, 30 um2 for the 128 carry under mismatch
xleaf1 leaf1 vgl sl vss sg13_lv_nmos w=4u l=15u ng=2
xleaf2 leaf2 vgl sl vss sg13_lv_nmos w=8u l=15u ng=4
xleaf3 leaf3 vgl sl vss sg13_lv_nmos w=16u l=15u ng=8
xleaf4 leaf4 vgl sl vss sg13_lv_nmos w=32u l=15u ng=16
xleaf5 leaf5 vgl sl vss sg13_lv_nmos w=64u l=15u ng=32
xleaf6 leaf6 vgl sl vss sg13_lv_nmos w=128u l=15u ng=64
xleaf7 leaf7 vgl sl vss sg13_lv_nmos w=256u l=15u ng=128
xleafend dump vgl sl vss sg13_lv_nmos w=2u l=15u ng=1  $ one unit, always dumped, so the carry into the middle parts stays positive
xleafon0 ictl int0 leaf0 vss sg13_lv_nmos w=0.3u l=0.13u  $ bits 5 to 7 are wider, so the high bits drop no more than the low ones
xleafoff0 leaf0 int0 dump dump sg13_lv_pmos w=0.6u l=0.13u  $ PMOS with its well at dump needs no complement
xleafon1 ictl int1 leaf1 vss sg13_lv_nmos w=0.3u l=0.13u
xleafoff1 leaf1 int1 dump dump sg13_lv_pmos w=0.6u l=0.13u
xleafon2 ictl int2 leaf2 vss sg13_lv_nmos w=0.3u l=0.13u
xleafoff2 leaf2 int2 dump dump sg13_lv_pmos w=0.6u l=0.13u
xleafon3 ictl int3 leaf3 vss sg13_lv_nmos w=0.3u l=0.13u
xleafoff3 leaf3 int3 dump dump sg13_lv_pmos w=0.6u l=0.13u
xleafon4 ictl int4 leaf4 vss sg13_lv_nmos w=0.3u l=0.13u
xleafoff4 leaf4 int4 dump dump sg13_lv_pmos w=0.6u l=0.13u
xleafon5 ictl int5 leaf5 vss sg13_lv_nmos w=0.6u l=0.13u
xleafoff5 leaf5 int5 dump dump sg13_lv_pmos w=0.6u l=0.13u
xleafon6 ictl int6 leaf6 vss sg13_lv_nmos w=1.2u l=0.13u
xleafoff6 leaf6 int6 dump dump sg13_lv_pmos w=0.6u l=0.13u
xleafon7 ictl int7 leaf7 vss sg13_lv_nmos w=2.4u l=0.13u
xleafoff7 leaf7 int7 dump dump sg13_lv_pmos w=0.6u l=0.13u

* PROPORTIONAL PATH
xpropelement sp nref vss vss sg13_lv_nmos w=2.5u l=10u  $ 256 LSB, an eighth of an element
xpropcell0 cell0 vgl sp vss sg13_lv_nmos w=0.3u l=2u ng=1  $ one unit a finger
xpropcell1 cell1 vgl sp vss sg13_lv_nmos w=0.6u l=2u ng=1
xpropcell2 cell2 vgl sp vss sg13_lv_nmos w=1.2u l=2u ng=1
xpropcell3 cell3 vgl sp vss sg13_lv_nmos w=2.4u l=2u ng=1
xpropcell4 cell4 vgl sp vss sg13_lv_nmos w=4.8u l=2u ng=1
xpropcell5 cell5 vgl sp vss sg13_lv_nmos w=9.6u l=2u ng=1
xpropcell6 cell6 vgl sp vss sg13_lv_nmos w=19.2u l=2u ng=2
xpropcell7 cell7 vgl sp vss sg13_lv_nmos w=38.4u l=2u ng=4
xpropend dump vgl sp vss sg13_lv_nmos w=0.3u l=2u  $ one unit, so the cells carry 1 to 128 LSB of a 256 LSB element
xpropon0 ictl prop0 cell0 vss sg13_lv_nmos w=0.3u l=0.13u  $ same switches as the leaf
xpropoff0 cell0 prop0 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon1 ictl prop1 cell1 vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff1 cell1 prop1 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon2 ictl prop2 cell2 vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff2 cell2 prop2 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon3 ictl prop3 cell3 vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff3 cell3 prop3 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon4 ictl prop4 cell4 vss sg13_lv_nmos w=0.3u l=0.13u
xpropoff4 cell4 prop4 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon5 ictl prop5 cell5 vss sg13_lv_nmos w=0.6u l=0.13u
xpropoff5 cell5 prop5 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon6 ictl prop6 cell6 vss sg13_lv_nmos w=1.2u l=0.13u
xpropoff6 cell6 prop6 dump dump sg13_lv_pmos w=0.6u l=0.13u
xpropon7 ictl prop7 cell7 vss sg13_lv_nmos w=2.4u l=0.13u
xpropoff7 cell7 prop7 dump dump sg13_lv_pmos w=0.6u l=0.13u

* COMPLEMENTS
xinvpint8 int8_b int8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ complements for the routers only
xinvnint8 int8_b int8 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvpint9 int9_b int9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvnint9 int9_b int9 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvpint10 int10_b int10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvnint10 int10_b int10 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvpint11 int11_b int11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvnint11 int11_b int11 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvpint12 int12_b int12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvnint12 int12_b int12 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinvpint13 int13_b int13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvnint13 int13_b int13 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
