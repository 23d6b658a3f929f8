.subckt refbuf ref_in ref vdd vss
* as, ad, ps and pd are left at 0 so the kit computes them from w, l and ng

* INPUT STAGE
Xin mid ref_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 50 ohm line
Xip mid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for a centred threshold

* OUTPUT STAGE
Xon ref mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 $ fanout of four into 20 fF and the detector
Xop ref mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice n for equal edges
Cmid mid vss 1f $ local wire
.ends
