fine DAC steps at every segment boundary

* SUPPLY AND HELD RING
* The ring is held in reset, so its control diode loads the DAC at its running voltage.
vsupply vdd 0 {vdd}
vrst rst 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}

* FINE LINES
* Each 60 ns holds one code of the sequence 63, 64, 127, 128 ... 16319, 16320, so every
* pair of holds straddles one multiple of 64: a carry of the low splitter, a middle boundary
* at every 256 and a top boundary at every 2048. The low lines repeat and are pulses, the
* others change a few times and are piecewise linear. Every edge takes 100 ps.
vtout0 tout0 0 pwl(0 0 3780n 0 3780.1n {vdd})
vtout1 tout1 0 pwl(0 0 7620n 0 7620.1n {vdd})
vtout2 tout2 0 pwl(0 0 11460n 0 11460.1n {vdd})
vtout3 tout3 0 pwl(0 0 15300n 0 15300.1n {vdd})
vtout4 tout4 0 pwl(0 0 19140n 0 19140.1n {vdd})
vtout5 tout5 0 pwl(0 0 22980n 0 22980.1n {vdd})
vtout6 tout6 0 pwl(0 0 26820n 0 26820.1n {vdd})
vtmid0 tmid0 0 pwl(0 {vdd} 3780n {vdd} 3780.1n 0)
vtmid1 tmid1 0 pwl(0 0 3780n 0 3780.1n {vdd} 7620n {vdd} 7620.1n 0)
vtmid2 tmid2 0 pwl(0 0 7620n 0 7620.1n {vdd} 11460n {vdd} 11460.1n 0)
vtmid3 tmid3 0 pwl(0 0 11460n 0 11460.1n {vdd} 15300n {vdd} 15300.1n 0)
vtmid4 tmid4 0 pwl(0 0 15300n 0 15300.1n {vdd} 19140n {vdd} 19140.1n 0)
vtmid5 tmid5 0 pwl(0 0 19140n 0 19140.1n {vdd} 22980n {vdd} 22980.1n 0)
vtmid6 tmid6 0 pwl(0 0 22980n 0 22980.1n {vdd} 26820n {vdd} 26820.1n 0)
vtmid7 tmid7 0 pwl(0 0 26820n 0 26820.1n {vdd})
vtoff1 toff1 0 pwl(0 {vdd} 3780n {vdd} 3780.1n 0)
vtoff2 toff2 0 pwl(0 {vdd} 7620n {vdd} 7620.1n 0)
vtoff3 toff3 0 pwl(0 {vdd} 11460n {vdd} 11460.1n 0)
vtoff4 toff4 0 pwl(0 {vdd} 15300n {vdd} 15300.1n 0)
vtoff5 toff5 0 pwl(0 {vdd} 19140n {vdd} 19140.1n 0)
vtoff6 toff6 0 pwl(0 {vdd} 22980n {vdd} 22980.1n 0)
vtoff7 toff7 0 pwl(0 {vdd} 26820n {vdd} 26820.1n 0)
vmout0 mout0 0 pwl(0 0 420n 0 420.1n {vdd} 3780n {vdd} 3780.1n 0 4260n 0 4260.1n {vdd}
+ 7620n {vdd} 7620.1n 0 8100n 0 8100.1n {vdd} 11460n {vdd} 11460.1n 0 11940n 0 11940.1n {vdd}
+ 15300n {vdd} 15300.1n 0 15780n 0 15780.1n {vdd} 19140n {vdd} 19140.1n 0 19620n 0
+ 19620.1n {vdd} 22980n {vdd} 22980.1n 0 23460n 0 23460.1n {vdd} 26820n {vdd} 26820.1n 0
+ 27300n 0 27300.1n {vdd})
vmout1 mout1 0 pwl(0 0 900n 0 900.1n {vdd} 3780n {vdd} 3780.1n 0 4740n 0 4740.1n {vdd}
+ 7620n {vdd} 7620.1n 0 8580n 0 8580.1n {vdd} 11460n {vdd} 11460.1n 0 12420n 0 12420.1n {vdd}
+ 15300n {vdd} 15300.1n 0 16260n 0 16260.1n {vdd} 19140n {vdd} 19140.1n 0 20100n 0
+ 20100.1n {vdd} 22980n {vdd} 22980.1n 0 23940n 0 23940.1n {vdd} 26820n {vdd} 26820.1n 0
+ 27780n 0 27780.1n {vdd})
vmout2 mout2 0 pwl(0 0 1380n 0 1380.1n {vdd} 3780n {vdd} 3780.1n 0 5220n 0 5220.1n {vdd}
+ 7620n {vdd} 7620.1n 0 9060n 0 9060.1n {vdd} 11460n {vdd} 11460.1n 0 12900n 0 12900.1n {vdd}
+ 15300n {vdd} 15300.1n 0 16740n 0 16740.1n {vdd} 19140n {vdd} 19140.1n 0 20580n 0
+ 20580.1n {vdd} 22980n {vdd} 22980.1n 0 24420n 0 24420.1n {vdd} 26820n {vdd} 26820.1n 0
+ 28260n 0 28260.1n {vdd})
vmout3 mout3 0 pwl(0 0 1860n 0 1860.1n {vdd} 3780n {vdd} 3780.1n 0 5700n 0 5700.1n {vdd}
+ 7620n {vdd} 7620.1n 0 9540n 0 9540.1n {vdd} 11460n {vdd} 11460.1n 0 13380n 0 13380.1n {vdd}
+ 15300n {vdd} 15300.1n 0 17220n 0 17220.1n {vdd} 19140n {vdd} 19140.1n 0 21060n 0
+ 21060.1n {vdd} 22980n {vdd} 22980.1n 0 24900n 0 24900.1n {vdd} 26820n {vdd} 26820.1n 0
+ 28740n 0 28740.1n {vdd})
vmout4 mout4 0 pwl(0 0 2340n 0 2340.1n {vdd} 3780n {vdd} 3780.1n 0 6180n 0 6180.1n {vdd}
+ 7620n {vdd} 7620.1n 0 10020n 0 10020.1n {vdd} 11460n {vdd} 11460.1n 0 13860n 0 13860.1n {vdd}
+ 15300n {vdd} 15300.1n 0 17700n 0 17700.1n {vdd} 19140n {vdd} 19140.1n 0 21540n 0
+ 21540.1n {vdd} 22980n {vdd} 22980.1n 0 25380n 0 25380.1n {vdd} 26820n {vdd} 26820.1n 0
+ 29220n 0 29220.1n {vdd})
vmout5 mout5 0 pwl(0 0 2820n 0 2820.1n {vdd} 3780n {vdd} 3780.1n 0 6660n 0 6660.1n {vdd}
+ 7620n {vdd} 7620.1n 0 10500n 0 10500.1n {vdd} 11460n {vdd} 11460.1n 0 14340n 0 14340.1n {vdd}
+ 15300n {vdd} 15300.1n 0 18180n 0 18180.1n {vdd} 19140n {vdd} 19140.1n 0 22020n 0
+ 22020.1n {vdd} 22980n {vdd} 22980.1n 0 25860n 0 25860.1n {vdd} 26820n {vdd} 26820.1n 0
+ 29700n 0 29700.1n {vdd})
vmout6 mout6 0 pwl(0 0 3300n 0 3300.1n {vdd} 3780n {vdd} 3780.1n 0 7140n 0 7140.1n {vdd}
+ 7620n {vdd} 7620.1n 0 10980n 0 10980.1n {vdd} 11460n {vdd} 11460.1n 0 14820n 0 14820.1n {vdd}
+ 15300n {vdd} 15300.1n 0 18660n 0 18660.1n {vdd} 19140n {vdd} 19140.1n 0 22500n 0
+ 22500.1n {vdd} 22980n {vdd} 22980.1n 0 26340n 0 26340.1n {vdd} 26820n {vdd} 26820.1n 0
+ 30180n 0 30180.1n {vdd})
vmmid0 mmid0 0 pwl(0 {vdd} 420n {vdd} 420.1n 0 3780n 0 3780.1n {vdd} 4260n {vdd} 4260.1n 0
+ 7620n 0 7620.1n {vdd} 8100n {vdd} 8100.1n 0 11460n 0 11460.1n {vdd} 11940n {vdd} 11940.1n 0
+ 15300n 0 15300.1n {vdd} 15780n {vdd} 15780.1n 0 19140n 0 19140.1n {vdd} 19620n {vdd}
+ 19620.1n 0 22980n 0 22980.1n {vdd} 23460n {vdd} 23460.1n 0 26820n 0 26820.1n {vdd}
+ 27300n {vdd} 27300.1n 0)
vmmid1 mmid1 0 pwl(0 0 420n 0 420.1n {vdd} 900n {vdd} 900.1n 0 4260n 0 4260.1n {vdd}
+ 4740n {vdd} 4740.1n 0 8100n 0 8100.1n {vdd} 8580n {vdd} 8580.1n 0 11940n 0 11940.1n {vdd}
+ 12420n {vdd} 12420.1n 0 15780n 0 15780.1n {vdd} 16260n {vdd} 16260.1n 0 19620n 0
+ 19620.1n {vdd} 20100n {vdd} 20100.1n 0 23460n 0 23460.1n {vdd} 23940n {vdd} 23940.1n 0
+ 27300n 0 27300.1n {vdd} 27780n {vdd} 27780.1n 0)
vmmid2 mmid2 0 pwl(0 0 900n 0 900.1n {vdd} 1380n {vdd} 1380.1n 0 4740n 0 4740.1n {vdd}
+ 5220n {vdd} 5220.1n 0 8580n 0 8580.1n {vdd} 9060n {vdd} 9060.1n 0 12420n 0 12420.1n {vdd}
+ 12900n {vdd} 12900.1n 0 16260n 0 16260.1n {vdd} 16740n {vdd} 16740.1n 0 20100n 0
+ 20100.1n {vdd} 20580n {vdd} 20580.1n 0 23940n 0 23940.1n {vdd} 24420n {vdd} 24420.1n 0
+ 27780n 0 27780.1n {vdd} 28260n {vdd} 28260.1n 0)
vmmid3 mmid3 0 pwl(0 0 1380n 0 1380.1n {vdd} 1860n {vdd} 1860.1n 0 5220n 0 5220.1n {vdd}
+ 5700n {vdd} 5700.1n 0 9060n 0 9060.1n {vdd} 9540n {vdd} 9540.1n 0 12900n 0 12900.1n {vdd}
+ 13380n {vdd} 13380.1n 0 16740n 0 16740.1n {vdd} 17220n {vdd} 17220.1n 0 20580n 0
+ 20580.1n {vdd} 21060n {vdd} 21060.1n 0 24420n 0 24420.1n {vdd} 24900n {vdd} 24900.1n 0
+ 28260n 0 28260.1n {vdd} 28740n {vdd} 28740.1n 0)
vmmid4 mmid4 0 pwl(0 0 1860n 0 1860.1n {vdd} 2340n {vdd} 2340.1n 0 5700n 0 5700.1n {vdd}
+ 6180n {vdd} 6180.1n 0 9540n 0 9540.1n {vdd} 10020n {vdd} 10020.1n 0 13380n 0 13380.1n {vdd}
+ 13860n {vdd} 13860.1n 0 17220n 0 17220.1n {vdd} 17700n {vdd} 17700.1n 0 21060n 0
+ 21060.1n {vdd} 21540n {vdd} 21540.1n 0 24900n 0 24900.1n {vdd} 25380n {vdd} 25380.1n 0
+ 28740n 0 28740.1n {vdd} 29220n {vdd} 29220.1n 0)
vmmid5 mmid5 0 pwl(0 0 2340n 0 2340.1n {vdd} 2820n {vdd} 2820.1n 0 6180n 0 6180.1n {vdd}
+ 6660n {vdd} 6660.1n 0 10020n 0 10020.1n {vdd} 10500n {vdd} 10500.1n 0 13860n 0 13860.1n {vdd}
+ 14340n {vdd} 14340.1n 0 17700n 0 17700.1n {vdd} 18180n {vdd} 18180.1n 0 21540n 0
+ 21540.1n {vdd} 22020n {vdd} 22020.1n 0 25380n 0 25380.1n {vdd} 25860n {vdd} 25860.1n 0
+ 29220n 0 29220.1n {vdd} 29700n {vdd} 29700.1n 0)
vmmid6 mmid6 0 pwl(0 0 2820n 0 2820.1n {vdd} 3300n {vdd} 3300.1n 0 6660n 0 6660.1n {vdd}
+ 7140n {vdd} 7140.1n 0 10500n 0 10500.1n {vdd} 10980n {vdd} 10980.1n 0 14340n 0 14340.1n {vdd}
+ 14820n {vdd} 14820.1n 0 18180n 0 18180.1n {vdd} 18660n {vdd} 18660.1n 0 22020n 0
+ 22020.1n {vdd} 22500n {vdd} 22500.1n 0 25860n 0 25860.1n {vdd} 26340n {vdd} 26340.1n 0
+ 29700n 0 29700.1n {vdd} 30180n {vdd} 30180.1n 0)
vmmid7 mmid7 0 pwl(0 0 3300n 0 3300.1n {vdd} 3780n {vdd} 3780.1n 0 7140n 0 7140.1n {vdd}
+ 7620n {vdd} 7620.1n 0 10980n 0 10980.1n {vdd} 11460n {vdd} 11460.1n 0 14820n 0 14820.1n {vdd}
+ 15300n {vdd} 15300.1n 0 18660n 0 18660.1n {vdd} 19140n {vdd} 19140.1n 0 22500n 0
+ 22500.1n {vdd} 22980n {vdd} 22980.1n 0 26340n 0 26340.1n {vdd} 26820n {vdd} 26820.1n 0
+ 30180n 0 30180.1n {vdd})
vmoff1 moff1 0 pwl(0 {vdd} 420n {vdd} 420.1n 0 3780n 0 3780.1n {vdd} 4260n {vdd} 4260.1n 0
+ 7620n 0 7620.1n {vdd} 8100n {vdd} 8100.1n 0 11460n 0 11460.1n {vdd} 11940n {vdd} 11940.1n 0
+ 15300n 0 15300.1n {vdd} 15780n {vdd} 15780.1n 0 19140n 0 19140.1n {vdd} 19620n {vdd}
+ 19620.1n 0 22980n 0 22980.1n {vdd} 23460n {vdd} 23460.1n 0 26820n 0 26820.1n {vdd}
+ 27300n {vdd} 27300.1n 0)
vmoff2 moff2 0 pwl(0 {vdd} 900n {vdd} 900.1n 0 3780n 0 3780.1n {vdd} 4740n {vdd} 4740.1n 0
+ 7620n 0 7620.1n {vdd} 8580n {vdd} 8580.1n 0 11460n 0 11460.1n {vdd} 12420n {vdd} 12420.1n 0
+ 15300n 0 15300.1n {vdd} 16260n {vdd} 16260.1n 0 19140n 0 19140.1n {vdd} 20100n {vdd}
+ 20100.1n 0 22980n 0 22980.1n {vdd} 23940n {vdd} 23940.1n 0 26820n 0 26820.1n {vdd}
+ 27780n {vdd} 27780.1n 0)
vmoff3 moff3 0 pwl(0 {vdd} 1380n {vdd} 1380.1n 0 3780n 0 3780.1n {vdd} 5220n {vdd} 5220.1n 0
+ 7620n 0 7620.1n {vdd} 9060n {vdd} 9060.1n 0 11460n 0 11460.1n {vdd} 12900n {vdd} 12900.1n 0
+ 15300n 0 15300.1n {vdd} 16740n {vdd} 16740.1n 0 19140n 0 19140.1n {vdd} 20580n {vdd}
+ 20580.1n 0 22980n 0 22980.1n {vdd} 24420n {vdd} 24420.1n 0 26820n 0 26820.1n {vdd}
+ 28260n {vdd} 28260.1n 0)
vmoff4 moff4 0 pwl(0 {vdd} 1860n {vdd} 1860.1n 0 3780n 0 3780.1n {vdd} 5700n {vdd} 5700.1n 0
+ 7620n 0 7620.1n {vdd} 9540n {vdd} 9540.1n 0 11460n 0 11460.1n {vdd} 13380n {vdd} 13380.1n 0
+ 15300n 0 15300.1n {vdd} 17220n {vdd} 17220.1n 0 19140n 0 19140.1n {vdd} 21060n {vdd}
+ 21060.1n 0 22980n 0 22980.1n {vdd} 24900n {vdd} 24900.1n 0 26820n 0 26820.1n {vdd}
+ 28740n {vdd} 28740.1n 0)
vmoff5 moff5 0 pwl(0 {vdd} 2340n {vdd} 2340.1n 0 3780n 0 3780.1n {vdd} 6180n {vdd} 6180.1n 0
+ 7620n 0 7620.1n {vdd} 10020n {vdd} 10020.1n 0 11460n 0 11460.1n {vdd} 13860n {vdd} 13860.1n 0
+ 15300n 0 15300.1n {vdd} 17700n {vdd} 17700.1n 0 19140n 0 19140.1n {vdd} 21540n {vdd}
+ 21540.1n 0 22980n 0 22980.1n {vdd} 25380n {vdd} 25380.1n 0 26820n 0 26820.1n {vdd}
+ 29220n {vdd} 29220.1n 0)
vmoff6 moff6 0 pwl(0 {vdd} 2820n {vdd} 2820.1n 0 3780n 0 3780.1n {vdd} 6660n {vdd} 6660.1n 0
+ 7620n 0 7620.1n {vdd} 10500n {vdd} 10500.1n 0 11460n 0 11460.1n {vdd} 14340n {vdd} 14340.1n 0
+ 15300n 0 15300.1n {vdd} 18180n {vdd} 18180.1n 0 19140n 0 19140.1n {vdd} 22020n {vdd}
+ 22020.1n 0 22980n 0 22980.1n {vdd} 25860n {vdd} 25860.1n 0 26820n 0 26820.1n {vdd}
+ 29700n {vdd} 29700.1n 0)
vmoff7 moff7 0 pwl(0 {vdd} 3300n {vdd} 3300.1n 0 3780n 0 3780.1n {vdd} 7140n {vdd} 7140.1n 0
+ 7620n 0 7620.1n {vdd} 10980n {vdd} 10980.1n 0 11460n 0 11460.1n {vdd} 14820n {vdd} 14820.1n 0
+ 15300n 0 15300.1n {vdd} 18660n {vdd} 18660.1n 0 19140n 0 19140.1n {vdd} 22500n {vdd}
+ 22500.1n 0 22980n 0 22980.1n {vdd} 26340n {vdd} 26340.1n 0 26820n 0 26820.1n {vdd}
+ 30180n {vdd} 30180.1n 0)
vlow0 low0 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vlow1 low1 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vlow2 low2 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vlow3 low3 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vlow4 low4 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vlow5 low5 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vlow6 low6 0 pulse(0 {vdd} 60n 100p 100p 119.9n 240n)
vlow7 low7 0 pulse(0 {vdd} 180n 100p 100p 239.9n 480n)
vlow0_b low0_b 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
vlow1_b low1_b 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
vlow2_b low2_b 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
vlow3_b low3_b 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
vlow4_b low4_b 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
vlow5_b low5_b 0 pulse(0 {vdd} 60n 100p 100p 59.9n 120n)
vlow6_b low6_b 0 pulse({vdd} 0 60n 100p 100p 119.9n 240n)
vlow7_b low7_b 0 pulse({vdd} 0 180n 100p 100p 239.9n 480n)
vprop0 prop0 0 0
vprop1 prop1 0 0
vprop2 prop2 0 0
vprop3 prop3 0 0
vprop4 prop4 0 0
vprop5 prop5 0 0
vprop6 prop6 0 0
vprop7 prop7 0 0
vprop0_b prop0_b 0 {vdd}
vprop1_b prop1_b 0 {vdd}
vprop2_b prop2_b 0 {vdd}
vprop3_b prop3_b 0 {vdd}
vprop4_b prop4_b 0 {vdd}
vprop5_b prop5_b 0 {vdd}
vprop6_b prop6_b 0 {vdd}
vprop7_b prop7_b 0 {vdd}

* DAC AND ITS NEIGHBOURS
xbias vdd iref vdd 0 bias
xband band0 band1 band2 band3 band4 iref ictl vdd 0 dac_band
xfine band0 band1 band2 band3 band4 tout0 tout1 tout2 tout3 tout4 tout5 tout6 tmid0 tmid1 tmid2
+ tmid3 tmid4 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4 toff5 toff6 toff7 mout0 mout1 mout2
+ mout3 mout4 mout5 mout6 mmid0 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7 moff1 moff2 moff3
+ moff4 moff5 moff6 moff7 low0 low1 low2 low3 low4 low5 low6 low7 low0_b low1_b low2_b low3_b
+ low4_b low5_b low6_b low7_b prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop0_b prop1_b
+ prop2_b prop3_b prop4_b prop5_b prop6_b prop7_b iref fine_out vdd 0 dac_fine
vsense ictl fine_out 0
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 ring
xdta_bias icopy vbp vbn vdd 0 dta_bias

* Gear integration, because trap rings point to point on the large steps of a held circuit.
.options method=gear
.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 30.6u 0 15n
wrdata dac.txt i(vsense)
rusage time

* LOW BITS AND PROPORTIONAL CELLS
* Operating points about code 8192 with prop 0, each with one low bit or one proportional
* cell on. A source's dc value, once altered, replaces its time-0 value in op.
foreach line tout0 tout1 tout2 tout3 tmid4 toff5 toff6 toff7 mmid0 moff1 moff2 moff3 moff4 moff5 moff6 moff7
  alter @v{$line}[dc] = @vsupply[dc]
end
foreach line tout4 tout5 tout6 tmid0 tmid1 tmid2 tmid3 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4
  alter @v{$line}[dc] = 0
end
foreach line mout0 mout1 mout2 mout3 mout4 mout5 mout6 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7
  alter @v{$line}[dc] = 0
end
foreach bit 0 1 2 3 4 5 6 7
  alter @vlow{$bit}[dc] = 0
  alter @vlow{$bit}_b[dc] = @vsupply[dc]
  alter @vprop{$bit}[dc] = 0
  alter @vprop{$bit}_b[dc] = @vsupply[dc]
end
op
let base = i(vsense)
print base > dac_points.txt
foreach group low prop
  foreach bit 0 1 2 3 4 5 6 7
    alter @v{$group}{$bit}[dc] = @vsupply[dc]
    alter @v{$group}{$bit}_b[dc] = 0
    op
    let {$group}{$bit} = i(vsense)
    print {$group}{$bit} >> dac_points.txt
    alter @v{$group}{$bit}[dc] = 0
    alter @v{$group}{$bit}_b[dc] = @vsupply[dc]
  end
end
rusage time
.endc
.end
