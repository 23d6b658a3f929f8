* The ring and drift decks include this file alone, so it brings its filter along. A second
* definition from a bench that includes every circuit is ignored by ngspice with a warning.
.include bias_filter.sp
.subckt oscillator en bypass band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6
+ int7 int8 int9 int10 int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 rst
+ d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss
xbias en iref vdd vss bias
xfilter iref bref bypass vdd vss bias_filter
xband band0 band1 band2 band3 band4 iref bref ictl vdd vss dac_band
xfine band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6 int7 int8 int9 int10
+ int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 bref ictl vdd vss dac_fine
xring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss ring
.ends
