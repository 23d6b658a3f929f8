.subckt change_detect new new_b old old_b load load_b vdd vss

* XOR
xn1 new old_b exclusive vss sg13_lv_nmos w=0.3u l=0.13u  $ driven by flop outputs, one gate load
xp1 new old exclusive vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 new_b old exclusive vss sg13_lv_nmos w=0.3u l=0.13u
xp2 new_b old_b exclusive vdd sg13_lv_pmos w=0.3u l=0.13u

* LOAD DRIVER
xp3 load_b exclusive vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ twelve write gates and the load driver
xn3 load_b exclusive vss vss sg13_lv_nmos w=0.6u l=0.13u
xp4 load load_b vdd vdd sg13_lv_pmos w=2u l=0.13u  $ twelve write gates and the wire across the block
xn4 load load_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends change_detect
