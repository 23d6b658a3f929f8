.subckt sequence_buffer in seq vdd vss

* The same input load and stage count as a join, so x1 and x3/2 reach the select muxes
* as x2 and x3 do.
xpi seq_b in vdd vdd sg13_lv_pmos w=2u l=0.13u  $ the gate load of a join input
xni seq_b in vss vss sg13_lv_nmos w=1u l=0.13u

* DRIVER
xpo seq seq_b vdd vdd sg13_lv_pmos w=4u l=0.13u  $ four select mux gates and 10 fF of wire
xno seq seq_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends sequence_buffer
