.subckt phase_dummy phase phase_b vdd vss

* A phase whose term is not used. It carries the complement of a term cell, and mim stands
* for the term's phase gates. Mim does not follow gate charge over the corners, so it is
* sized under the gates at every corner and the phase is never loaded more than a term's.
xpi phase_b phase vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as in the term cell
xni phase_b phase vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as in the term cell
xgates phase vss cap_cmim w=1.23u l=1.23u  $ the edge is 1.5 to 3.6 ps earlier than with the 2.1 um of gates

.ends phase_dummy
