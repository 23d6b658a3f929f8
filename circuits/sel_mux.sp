.subckt sel_mux seq1 seq2 seq3 seq4 bit0 bit0_b bit1 bit1_b bit2 bit2_b out clock vdd vss

* Codes 0 and 1 take seq1, 2 seq2, 3 seq3 and 4 seq4, and codes 5 to 7 are not used. The
* selects enable exactly one gate, whose output falls while its sequence is high, and the
* clock rises through that gate's pmos in the output stage. Code 0 enables seq1 only while
* the output is high, so a high output falls on its next edge and the clock then stops.
* That clock pulse ends as soon as the output has fallen, after the slave has taken it.

* GATES
* Each sequence device sits at its gate's output, so its edge finds the select devices
* below it at vss.
xn1 gate1 seq1 down1a vss sg13_lv_nmos w=2u l=0.13u  $ four in series into one output-stage input
xn1b down1a bit1_b down1b vss sg13_lv_nmos w=2u l=0.13u
xn1c down1b bit2_b down1c vss sg13_lv_nmos w=2u l=0.13u
xn1d down1c bit0 vss vss sg13_lv_nmos w=2u l=0.13u
xn1e down1c out vss vss sg13_lv_nmos w=2u l=0.13u  $ a small load on the 100 fF output
xp1 gate1 seq1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ one output-stage input
xp1b gate1 bit1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds a disabled gate high
xp1c gate1 bit2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp1d gate1 bit0 up1 vdd sg13_lv_pmos w=0.3u l=0.13u
xp1e up1 out vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xn2 gate2 seq2 down2a vss sg13_lv_nmos w=1.5u l=0.13u  $ three in series
xn2b down2a bit1 down2b vss sg13_lv_nmos w=1.5u l=0.13u
xn2c down2b bit0_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2 gate2 seq2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2b gate2 bit1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp2c gate2 bit0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xn3 gate3 seq3 down3a vss sg13_lv_nmos w=1.5u l=0.13u
xn3b down3a bit1 down3b vss sg13_lv_nmos w=1.5u l=0.13u
xn3c down3b bit0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xp3 gate3 seq3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3b gate3 bit1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xp3c gate3 bit0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

xn4 gate4 seq4 down4 vss sg13_lv_nmos w=1u l=0.13u  $ two in series
xn4b down4 bit2 vss vss sg13_lv_nmos w=1u l=0.13u
xp4 gate4 seq4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4b gate4 bit2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT STAGE
xpo1 clock gate1 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ the clock's rise, into the toggle's clock gates
xpo2 clock gate2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpo3 clock gate3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpo4 clock gate4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xno1 clock gate1 stack1 vss sg13_lv_nmos w=2u l=0.13u  $ four in series, only the clock's fall
xno2 stack1 gate2 stack2 vss sg13_lv_nmos w=2u l=0.13u
xno3 stack2 gate3 stack3 vss sg13_lv_nmos w=2u l=0.13u
xno4 stack3 gate4 vss vss sg13_lv_nmos w=2u l=0.13u

.ends sel_mux
