.subckt sequence_join first second seq vdd vss

* Joins two sequences whose terms alternate. Rising edges of the output come from one of
* the two at a time, so a delay between them moves only the duty.
xn1 seq_b first vss vss sg13_lv_nmos w=1u l=0.13u  $ the timed fall, into the driver alone
xn2 seq_b second vss vss sg13_lv_nmos w=1u l=0.13u
xp1 seq_b first upper vdd sg13_lv_pmos w=3u l=0.13u  $ two in series, wide so the line falls before the selects move
xp2 upper second vdd vdd sg13_lv_pmos w=3u l=0.13u

* DRIVER
xpo seq seq_b vdd vdd sg13_lv_pmos w=4u l=0.13u  $ four select mux gates and 10 fF of wire
xno seq seq_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends sequence_join
