.subckt phase_term phase next_b phase_b term_b vdd vss

* COMPLEMENT
xpi phase_b phase vdd vdd sg13_lv_pmos w=1u l=0.13u  $ one term gate and its wire
xni phase_b phase vss vss sg13_lv_nmos w=1.5u l=0.13u  $ its fall ends the previous term

* TERM
* term_b is low from the rising edge of phase to the rising edge of the next phase. The
* phase device sits at term_b, so its edge finds the stack node already at vss.
xna term_b phase stack vss sg13_lv_nmos w=1.5u l=0.13u  $ the timed edge, into two sequence gates or their mim
xnb stack next_b vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as wide as the phase device
xpa term_b phase vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small, ends a term only if the phase falls first
xpb term_b next_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ ends the term quickly, the sequences must be low before the selects move

.ends phase_term
