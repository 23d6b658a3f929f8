.subckt change_detect new old window_b load load_b vdd vss

* The flops invert, so new and old are equal exactly when req has changed. The latches then
* open while window_b is low.

* COMPLEMENT
xpo old_b old vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ a pass pair and the inverting pair
xno old_b old vss vss sg13_lv_nmos w=0.3u l=0.13u

* XOR
* While old is high the second pair inverts new from old and old_b as its rails. While old
* is low the same pair connects change_b to the level that the pass pair gives it.
xn1 new old_b change_b vss sg13_lv_nmos w=0.3u l=0.13u  $ passes new while old is low
xp1 new old change_b vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 change_b new old_b vss sg13_lv_nmos w=0.3u l=0.13u
xp2 change_b new old vdd sg13_lv_pmos w=0.3u l=0.13u

* WINDOW DELAY
* The window opens at the rising edge of p1, when the P0 term ends, but the sequence lines
* take up to about 350 ps at slow to fall. The delay moves the select change to between that
* fall and the next term, with margin either side at every corner.
xpd1 window_d window_b vdd vdd sg13_lv_pmos w=0.6u l=0.3u  $ long, the two stages add about 260 ps at slow
xnd1 window_d window_b vss vss sg13_lv_nmos w=0.3u l=0.3u
xpd2 window_late_b window_d vdd vdd sg13_lv_pmos w=1u l=0.3u
xnd2 window_late_b window_d vss vss sg13_lv_nmos w=0.5u l=0.3u

* LOAD DRIVERS
* change_b settles over 100 degrees before the window opens, so only the window times the load.
xpa load window_late_b upper vdd sg13_lv_pmos w=4u l=0.13u  $ twelve latch gates, the next driver and the wire across the block
xpb upper change_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xna load window_late_b vss vss sg13_lv_nmos w=1u l=0.13u
xnb load change_b vss vss sg13_lv_nmos w=1u l=0.13u
xp3 load_b load vdd vdd sg13_lv_pmos w=4u l=0.13u  $ twelve latch gates and the wire
xn3 load_b load vss vss sg13_lv_nmos w=2u l=0.13u

.ends change_detect
