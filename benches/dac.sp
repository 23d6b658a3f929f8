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

* FINE CODE
* Each 60 ns holds one code of the sequence 63, 64, 127, 128 ... 16319, 16320, so every
* pair of holds straddles one boundary of the middle parts, 15 of them also coarse boundaries.
vfine0 fine0 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vfine1 fine1 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vfine2 fine2 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vfine3 fine3 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vfine4 fine4 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vfine5 fine5 0 pulse({vdd} 0 60n 100p 100p 59.9n 120n)
vfine6 fine6 0 pulse(0 {vdd} 60n 100p 100p 119.9n 240n)
vfine7 fine7 0 pulse(0 {vdd} 180n 100p 100p 239.9n 480n)
vfine8 fine8 0 pulse(0 {vdd} 420n 100p 100p 479.9n 960n)
vfine9 fine9 0 pulse(0 {vdd} 900n 100p 100p 959.9n 1920n)
vfine10 fine10 0 pulse(0 {vdd} 1860n 100p 100p 1919.9n 3840n)
vfine11 fine11 0 pulse(0 {vdd} 3780n 100p 100p 3839.9n 7680n)
vfine12 fine12 0 pulse(0 {vdd} 7620n 100p 100p 7679.9n 15360n)
vfine13 fine13 0 pulse(0 {vdd} 15300n 100p 100p 15359.9n 30720n)

* DAC AND ITS NEIGHBOURS
xbias vdd iref vdd 0 bias
xband band0 band1 band2 band3 band4 iref ictl vdd 0 dac_band
xfine band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 iref fine_out vdd 0 dac_fine
vsense ictl fine_out 0
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 ring
xdta_bias icopy vbp vbn vdd 0 dta_bias

* Gear integration, because trap rings point to point on the large steps of a held circuit.
.options method=gear
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 1n 30.6u 0 15n
wrdata dac.txt i(vsense)
rusage time
.endc
.end
