.subckt fingered a b vdd vss
XP a b vdd vdd sg13_lv_pmos l=0.5u
+ w=24u ng=3  $ three fingers of 8 um
.ends
