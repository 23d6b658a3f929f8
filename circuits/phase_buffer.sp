* Junction areas are left at zero, so the kit computes them from w, l and ng.
.subckt phase_buffer in out vdd vss

* INPUT STAGE
xp1 middle in vdd vdd sg13_lv_pmos w=2u l=0.13u  $ about 4 fF on the phase with the nmos, well inside the interpolator load
xn1 middle in vss vss sg13_lv_nmos w=1u l=0.13u  $ p/n 2 for a centred trip point

* DRIVER
xp2 out middle vdd vdd sg13_lv_pmos w=4u l=0.13u  $ fan-out 2, sharp edge into the pulse generator
xn2 out middle vss vss sg13_lv_nmos w=2u l=0.13u

.ends phase_buffer
