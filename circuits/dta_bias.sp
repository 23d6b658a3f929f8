.subckt dta_bias icopy vbp vbn vdd vss
* as, ad, ps and pd are left at 0 so the kit computes them from w, l and ng

* NMOS DIODE
Xnd icopy icopy vss vss sg13_lv_nmos w=1.5u l=2u ng=1 $ long L to match the leg below

* VBN FILTER
* No interpolator cell loads vbn, because the rail clamp pulls x down without a sink.
* The filtered diode voltage stays on the port for a later consumer.
Xrf icopy vbn vss rppd w=0.5u l=20u b=0 $ 40 squares
Xcvbn vbn vss cap_cmim w=20u l=20u $ about 0.6 pF

* PMOS DIODE LEG
Xnm vbp icopy vss vss sg13_lv_nmos w=0.85u l=2u ng=1 $ 0.57 of icopy per source unit, sets T_a; gate on the quiet diode node
Xpd vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ same as a unit source
Xcvbp vdd vbp cap_cmim w=20u l=20u $ about 0.6 pF on top of the source gates
.ends dta_bias
