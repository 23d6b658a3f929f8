.subckt garbled a b vss
xn a b vss vss sg13_lv_nmos w=1o.5u l=0.13u
.ends
