.subckt change_detect new old window load load_b vdd vss

* The flops invert, so new and old are equal exactly when req has changed. The latches then
* open on the next rising edge of window.

* COMPLEMENTS
xpn new_b new vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ one pass pair each
xnn new_b new vss vss sg13_lv_nmos w=0.3u l=0.13u
xpo old_b old vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xno old_b old vss vss sg13_lv_nmos w=0.3u l=0.13u

* XNOR
xn1 new_b old_b change vss sg13_lv_nmos w=0.3u l=0.13u  $ passes new_b while old is low, one gate load
xp1 new_b old change vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 new old change vss sg13_lv_nmos w=0.3u l=0.13u  $ passes new while old is high
xp2 new old_b change vdd sg13_lv_pmos w=0.3u l=0.13u

* LOAD DRIVERS
* change settles over 100 degrees before window rises, so only window times the load.
xpa load_b change vdd vdd sg13_lv_pmos w=2u l=0.13u  $ twelve latch gates, the next driver and the wire across the block
xpb load_b window vdd vdd sg13_lv_pmos w=2u l=0.13u
xna load_b window stack vss sg13_lv_nmos w=2u l=0.13u  $ window at the output side, its edge finds the stack node at vss
xnb stack change vss vss sg13_lv_nmos w=2u l=0.13u
xp3 load load_b vdd vdd sg13_lv_pmos w=4u l=0.13u  $ twelve latch gates and the wire
xn3 load load_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends change_detect
