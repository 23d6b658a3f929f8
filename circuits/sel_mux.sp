.subckt sel_mux seq1 seq2 seq3 seq4 bit0 bit0_b bit1 bit1_b bit2 bit2_b out clock vdd vss

* Codes 0 and 1 take seq1, 2 seq2, 3 seq3 and 4 seq4, and codes 5 to 7 are not used. Two
* gates each hold two sequences, the codes enable exactly one branch, and the clock rises
* through the pmos of the gate whose branch falls. Code 0 enables seq1 only while the
* output is high, so a high output falls on its next edge and the clock then stops.

* GATE A, SEQ1 AND SEQ4
* A select device sits at the top of each branch, so the sequence of a disabled branch
* never reaches the gate node, although seq1 and seq4 rise together at P0 and P6.
xna1 gate_a bit2_b down_a1 vss sg13_lv_nmos w=2u l=0.13u  $ four in series into one output-stage input
xna2 down_a1 seq1 down_a2 vss sg13_lv_nmos w=2u l=0.13u
xna3 down_a2 bit1_b down_a3 vss sg13_lv_nmos w=2u l=0.13u
xna4 down_a3 bit0 vss vss sg13_lv_nmos w=2u l=0.13u
xna5 down_a3 out vss vss sg13_lv_nmos w=2u l=0.13u  $ a small load on the 100 fF output
xna6 gate_a bit2 down_a4 vss sg13_lv_nmos w=1.5u l=0.13u  $ the x3 branch, two in series
xna7 down_a4 seq4 vss vss sg13_lv_nmos w=1u l=0.13u  $ as the x3 gate before, so seq4 keeps its load

* The seq4 group sits at the gate node, so the x3 fall finds the group above it off. In an
* x1 output the gate falls at P0 and P6 and moves both terminals of xpa1, which holds back
* seq4 at those two edges and raises the TIE of an x3 output at fast.
xpa1 gate_a seq4 up_a vdd sg13_lv_pmos w=1u l=0.13u
xpa2 gate_a bit2 up_a vdd sg13_lv_pmos w=1u l=0.13u  $ in series with every seq1 restore
xpa3 up_a seq1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpa4 up_a bit2_b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ in series with every seq4 restore
xpa5 up_a bit1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds a disabled gate high
xpa6 up_a bit0 up_a5 vdd sg13_lv_pmos w=0.6u l=0.13u  $ ends the code 0 clock pulse
xpa7 up_a5 out vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* GATE B, SEQ2 AND SEQ3
* bit1 enables both branches through one device, and bit0 picks the branch at the top.
xnb1 gate_b bit0_b down_b2 vss sg13_lv_nmos w=1.5u l=0.13u  $ three in series
xnb2 down_b2 seq2 common vss sg13_lv_nmos w=1.5u l=0.13u
xnb3 gate_b bit0 down_b3 vss sg13_lv_nmos w=1.5u l=0.13u
xnb4 down_b3 seq3 common vss sg13_lv_nmos w=1.5u l=0.13u
xnb5 common bit1 vss vss sg13_lv_nmos w=1.5u l=0.13u

* Each sequence pmos restores the gate through a select pmos at the gate node, so the gate
* of an x2 output never moves the seq2 pmos, which rises with it at P0.
xpb1 gate_b bit1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds a disabled gate high
xpb2 gate_b bit0 up_b2 vdd sg13_lv_pmos w=1.5u l=0.13u  $ two in series restore the gate
xpb3 up_b2 seq2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb4 gate_b bit0_b up_b3 vdd sg13_lv_pmos w=1.5u l=0.13u
xpb5 up_b3 seq3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT STAGE
xpoa clock gate_a vdd vdd sg13_lv_pmos w=2u l=0.13u  $ the clock's rise, into the toggle's clock gates
xpob clock gate_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xnoa clock gate_a stack vss sg13_lv_nmos w=2u l=0.13u  $ only the clock's fall
xnob stack gate_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends sel_mux
