.subckt out_inverter in out vdd vss

xp out in vdd vdd sg13_lv_pmos w=10u l=0.13u  $ about 40 ps edges into 100 fF
xn out in vss vss sg13_lv_nmos w=5u l=0.13u

.ends out_inverter
