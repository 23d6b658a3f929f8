.subckt sel_decoder bit0 bit0_b bit1 bit1_b bit2 enable1 enable2 enable3 vdd vss

* CODES 0 AND 1
xp1a enable1_p bit1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ static, settles well inside 60 degrees
xp1b enable1 bit2 enable1_p vdd sg13_lv_pmos w=0.6u l=0.13u
xn1a enable1 bit1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1b enable1 bit2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* CODE 2
xp2a enable2_p bit1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2b enable2 bit0 enable2_p vdd sg13_lv_pmos w=0.6u l=0.13u
xn2a enable2 bit1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2b enable2 bit0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* CODE 3
xp3a enable3_p bit0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp3b enable3 bit1_b enable3_p vdd sg13_lv_pmos w=0.6u l=0.13u
xn3a enable3 bit0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3b enable3 bit1_b vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends sel_decoder
