.subckt oscillator en band0 band1 band2 band3 band4 tout0 tout1 tout2 tout3 tout4 tout5 tout6
+ tmid0 tmid1 tmid2 tmid3 tmid4 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4 toff5 toff6 toff7
+ mout0 mout1 mout2 mout3 mout4 mout5 mout6 mmid0 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7
+ moff1 moff2 moff3 moff4 moff5 moff6 moff7 low0 low1 low2 low3 low4 low5 low6 low7 low0_b
+ low1_b low2_b low3_b low4_b low5_b low6_b low7_b prop0 prop1 prop2 prop3 prop4 prop5 prop6
+ prop7 prop0_b prop1_b prop2_b prop3_b prop4_b prop5_b prop6_b prop7_b rst d0 d45 d90 d135
+ d180 d225 d270 d315 icopy vdd vss
xbias en iref vdd vss bias
xband band0 band1 band2 band3 band4 iref ictl vdd vss dac_band
xfine band0 band1 band2 band3 band4 tout0 tout1 tout2 tout3 tout4 tout5 tout6 tmid0 tmid1 tmid2
+ tmid3 tmid4 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4 toff5 toff6 toff7 mout0 mout1 mout2
+ mout3 mout4 mout5 mout6 mmid0 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7 moff1 moff2 moff3
+ moff4 moff5 moff6 moff7 low0 low1 low2 low3 low4 low5 low6 low7 low0_b low1_b low2_b low3_b
+ low4_b low5_b low6_b low7_b prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop0_b prop1_b
+ prop2_b prop3_b prop4_b prop5_b prop6_b prop7_b iref ictl vdd vss dac_fine
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss ring
.ends
