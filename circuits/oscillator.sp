.subckt oscillator en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 rst d0 d45 d90 d135 d180 d225 d270 d315 icopy
+ vdd vss
xbias en iref vdd vss bias
* The filter stays bypassed until the logic drives its bypass, so the transistor benches see
* the bias as before. The noise budget takes it in circuit.
xfilter iref bref vdd vdd vss bias_filter
xband band0 band1 band2 band3 band4 iref bref ictl vdd vss dac_band
xfine band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 bref ictl vdd vss dac_fine
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss ring
.ends
