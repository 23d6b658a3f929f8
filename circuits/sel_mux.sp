.subckt sel_mux seq1 seq2 seq3 seq4 bit0 bit0_b bit1 bit1_b bit2 bit2_b out clock vdd vss

* The select bits sit at the top of each stack, so a sequence that is not selected moves
* no charge on clock_b. Only one stack conducts for a code, and every edge of an output
* comes through it.

* CODES 0 AND 1
* Code 0 keeps the x1 stack open only while the output is high, so a high output falls on
* its next edge and the clock then stops.
xn1a clock_b bit1_b stack1a vss sg13_lv_nmos w=2u l=0.13u  $ four in series, each wide
xn1b stack1a bit2_b stack1b vss sg13_lv_nmos w=2u l=0.13u
xn1c stack1b bit0 stack1c vss sg13_lv_nmos w=2u l=0.13u
xn1d stack1b out stack1c vss sg13_lv_nmos w=2u l=0.13u  $ a small load on the 100 fF output
xn1e stack1c seq1 vss vss sg13_lv_nmos w=2u l=0.13u

* CODES 2 AND 3
xn23 clock_b bit1 stack23 vss sg13_lv_nmos w=1.5u l=0.13u  $ three in series
xn2b stack23 bit0_b stack2 vss sg13_lv_nmos w=1.5u l=0.13u
xn2c stack2 seq2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xn3b stack23 bit0 stack3 vss sg13_lv_nmos w=1.5u l=0.13u
xn3c stack3 seq3 vss vss sg13_lv_nmos w=1.5u l=0.13u

* CODE 4
xn4a clock_b bit2 stack4 vss sg13_lv_nmos w=1u l=0.13u  $ two in series
xn4b stack4 seq4 vss vss sg13_lv_nmos w=1u l=0.13u

* PULL-UP AND CLOCK DRIVER
xpull clock_b vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ weak, a stack pulls clock_b below 0.2 V
xpc clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u  $ sharp edges into the toggle, whose flop needs them
xnc clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends sel_mux
