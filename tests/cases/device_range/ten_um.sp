.subckt ten_um a b vdd vss
xn a b vss vss sg13_lv_nmos w=10u l=0.13u
xp a b vdd vdd sg13_lv_pmos w=1e-05 l=1.3e-07  $ the same width in metres
X2 a b vdd vss inverter
.ends
