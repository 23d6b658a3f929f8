.subckt sequence_or6 phase0 delayed0 phase1 delayed1 phase2 delayed2 phase3 delayed3 phase4 delayed4 phase5 delayed5 seq vdd vss

* TERMS
* The phase device sits at seq_b, so its edge finds the stack node already at vss.
* Every term is the same stack, so every edge of the sequence takes the same path.
xphase0 seq_b phase0 stack0 vss sg13_lv_nmos w=1u l=0.13u  $ pulls seq_b below 0.15 V against the pull-up
xdelay0 stack0 delayed0 vss vss sg13_lv_nmos w=2u l=0.13u  $ wide, it loads only the delay inverter
xphase1 seq_b phase1 stack1 vss sg13_lv_nmos w=1u l=0.13u
xdelay1 stack1 delayed1 vss vss sg13_lv_nmos w=2u l=0.13u
xphase2 seq_b phase2 stack2 vss sg13_lv_nmos w=1u l=0.13u
xdelay2 stack2 delayed2 vss vss sg13_lv_nmos w=2u l=0.13u
xphase3 seq_b phase3 stack3 vss sg13_lv_nmos w=1u l=0.13u
xdelay3 stack3 delayed3 vss vss sg13_lv_nmos w=2u l=0.13u
xphase4 seq_b phase4 stack4 vss sg13_lv_nmos w=1u l=0.13u
xdelay4 stack4 delayed4 vss vss sg13_lv_nmos w=2u l=0.13u
xphase5 seq_b phase5 stack5 vss sg13_lv_nmos w=1u l=0.13u
xdelay5 stack5 delayed5 vss vss sg13_lv_nmos w=2u l=0.13u

* PULL-UP
xpull seq_b vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ about a fifth of a term, brings seq_b back within 200 ps

* DRIVER
xpo seq seq_b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ four select muxes and 10 fF of wire
xno seq seq_b vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends sequence_or6
