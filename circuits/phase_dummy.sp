.subckt phase_dummy phase phase_b vdd vss

* A phase whose term is not used. It carries the complement and the gates of a term
* cell, so every phase sees the same load.
xpi phase_b phase vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as in the term cell
xni phase_b phase vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as in the term cell
xna vss phase vss vss sg13_lv_nmos w=1.5u l=0.13u  $ the term's phase gates
xpa vdd phase vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ as in the term cell

.ends phase_dummy
