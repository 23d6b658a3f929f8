fine DAC integral steps at every leaf carry and segment boundary

* SUPPLY AND HELD RING
* The ring is held in reset, so its control diode loads the DAC at its running voltage.
vsupply vdd 0 {vdd}
vrst rst 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}

* INTEGRAL CODE
* Each 60 ns holds one code of the sequence 63, 64, 127, 128 ... 16319, 16320, so every
* pair of holds straddles one carry of the leaf, 63 of them also boundaries of the middle
* parts and 7 of those top-segment boundaries. The proportional cells stay off.
vint0 int0 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vint1 int1 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vint2 int2 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vint3 int3 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vint4 int4 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vint5 int5 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vint6 int6 0 pulse(0 {vdd} 60n 100p 100p 119.9n 240n)
vint7 int7 0 pulse(0 {vdd} 180n 100p 100p 239.9n 480n)
vint8 int8 0 pulse(0 {vdd} 420n 100p 100p 479.9n 960n)
vint9 int9 0 pulse(0 {vdd} 900n 100p 100p 959.9n 1920n)
vint10 int10 0 pulse(0 {vdd} 1860n 100p 100p 1919.9n 3840n)
vint11 int11 0 pulse(0 {vdd} 3780n 100p 100p 3839.9n 7680n)
vint12 int12 0 pulse(0 {vdd} 7620n 100p 100p 7679.9n 15360n)
vint13 int13 0 pulse(0 {vdd} 15300n 100p 100p 15359.9n 30720n)
vprop0 prop0 0 0
vprop1 prop1 0 0
vprop2 prop2 0 0
vprop3 prop3 0 0
vprop4 prop4 0 0
vprop5 prop5 0 0
vprop6 prop6 0 0
vprop7 prop7 0 0

* DAC AND ITS NEIGHBOURS
xbias vdd iref vdd 0 bias
xband band0 band1 band2 band3 band4 iref iref ictl vdd 0 dac_band
xfine band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6 int7 int8 int9 int10
+ int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 iref fine_out vdd 0 dac_fine
vsense ictl fine_out 0
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 ring
xdta_bias icopy vbp vbn vdd 0 dta_bias

* Gear integration, because trap rings point to point on the large steps of a held circuit.
.options method=gear
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 30.6u 0 15n
wrdata dac.txt i(vsense)
rusage time
.endc
.end
