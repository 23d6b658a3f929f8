.subckt oscillator en bypass band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 rst
+ d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss
* The bias filter is left out until the leakage of the sinks' gates across its resistor is
* solved, so bypass drives nothing yet and the band sinks sit on the diode's own node.
xbias en iref vdd vss bias
xband band0 band1 band2 band3 band4 iref iref ictl vdd vss dac_band
xfine band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6 int7 int8 int9 int10
+ int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 iref ictl vdd vss dac_fine
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss ring
.ends
