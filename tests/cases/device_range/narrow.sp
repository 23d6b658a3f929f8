.subckt narrow a b vss
xn a b vss vss sg13_lv_nmos w=0.1u l=0.13u
.ends
