.subckt latch_gate enable seq seq_b gated_b vdd vss

* LATCH
* Transparent while the sequence is low, so the enable is frozen on the gate for the whole pulse.
xnt held seq_b enable vss sg13_lv_nmos w=0.3u l=0.13u  $ drives one gate only
xpt held seq enable vdd sg13_lv_pmos w=0.3u l=0.13u

* GATE
xpa gated_b held vdd vdd sg13_lv_pmos w=1u l=0.13u  $ pulse end only
xpb gated_b seq vdd vdd sg13_lv_pmos w=1u l=0.13u
xna gated_b seq stack vss sg13_lv_nmos w=2u l=0.13u  $ pulse start, series pair sized for it
xnb stack held vss vss sg13_lv_nmos w=2u l=0.13u

.ends latch_gate
