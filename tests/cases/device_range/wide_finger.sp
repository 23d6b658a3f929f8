.subckt wide_finger a b vdd vss
xp a b vdd vdd sg13_lv_pmos w=10.5u l=0.5u
.ends
