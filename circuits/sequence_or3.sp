.subckt sequence_or3 term0_b term1_b term2_b seq vdd vss

* TERMS
* seq rises through the one pmos of the term that starts, so every edge of the sequence
* takes the same path.
xp0 seq term0_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ a buffer or join and a matching dummy, about 8 fF
xp1 seq term1_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2 seq term2_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* PULL-DOWN
* Two stacks in opposite orders. The stack nodes between a term's device and seq rise
* with seq, so in one stack the term nearest seq would be quicker. Over both stacks
* every term charges the same stack capacitance.
xna0 seq term0_b stack_a1 vss sg13_lv_nmos w=2u l=0.13u  $ each stack half the pull-down, the line must fall before the selects move
xna1 stack_a1 term1_b stack_a2 vss sg13_lv_nmos w=2u l=0.13u
xna2 stack_a2 term2_b vss vss sg13_lv_nmos w=2u l=0.13u
xnb2 seq term2_b stack_b1 vss sg13_lv_nmos w=2u l=0.13u
xnb1 stack_b1 term1_b stack_b2 vss sg13_lv_nmos w=2u l=0.13u
xnb0 stack_b2 term0_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends sequence_or3
