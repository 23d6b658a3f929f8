.subckt out_inverter in out vdd vss

* PREDRIVER
xp1 middle in vdd vdd sg13_lv_pmos w=2u l=0.13u  $ small load on the toggle
xn1 middle in vss vss sg13_lv_nmos w=1u l=0.13u

* DRIVER
xp2 out middle vdd vdd sg13_lv_pmos w=10u l=0.13u  $ about 40 ps edges into 100 fF
xn2 out middle vss vss sg13_lv_nmos w=5u l=0.13u

.ends out_inverter
