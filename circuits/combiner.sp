.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2 req rst clk_out0 clk_out1 clk_out2 clk_out3 vdd vss

* PULSE DELAYS
* A phase's pulse runs from its rising edge to the fall of its delayed node, and only the
* eight phases that the sequences use have one.
xdelay0 p0 delayed0 vdd vss edge_delay
xdelay2 p2 delayed2 vdd vss edge_delay
xdelay3 p3 delayed3 vdd vss edge_delay
xdelay4 p4 delayed4 vdd vss edge_delay
xdelay6 p6 delayed6 vdd vss edge_delay
xdelay8 p8 delayed8 vdd vss edge_delay
xdelay9 p9 delayed9 vdd vss edge_delay
xdelay10 p10 delayed10 vdd vss edge_delay

* SEQUENCES
xsequence1 p0 delayed0 p6 delayed6 seq1 vdd vss sequence_or2
xsequence2 p0 delayed0 p4 delayed4 p8 delayed8 seq2 vdd vss sequence_or3
xsequence3 p0 delayed0 p3 delayed3 p6 delayed6 p9 delayed9 seq3 vdd vss sequence_or4
xsequence4 p0 delayed0 p2 delayed2 p4 delayed4 p6 delayed6 p8 delayed8 p10 delayed10 seq4 vdd vss sequence_or6

* PHASE LOAD BALANCE
* Every phase input carries four term gates and one delay inverter, or mim dummies of
* the same charge (a term gate is about 1.6 fF, as is a 1 um square of mim). p1 drives
* the load window and p7 the synchroniser clock in place of a delay inverter.
xdummy1 p1 vss cap_cmim w=0.94u l=0.94u
xdummy2 p2 vss cap_cmim w=1.73u l=1.73u
xdummy3 p3 vss cap_cmim w=1.73u l=1.73u
xdummy4 p4 vss cap_cmim w=1.41u l=1.41u
xdummy5 p5 vss cap_cmim w=2.21u l=2.21u
xdummy6 p6 vss cap_cmim w=1.00u l=1.00u
xdummy7 p7 vss cap_cmim w=1.84u l=1.84u
xdummy8 p8 vss cap_cmim w=1.41u l=1.41u
xdummy9 p9 vss cap_cmim w=1.73u l=1.73u
xdummy10 p10 vss cap_cmim w=1.73u l=1.73u
xdummy11 p11 vss cap_cmim w=2.21u l=2.21u

* DELAY LOAD BALANCE
* Each delayed node drives four term gates of 2 um, or dummies in their place, so every
* pulse has the same width.
xdummy_delayed2 delayed2 vss cap_cmim w=2.45u l=2.45u
xdummy_delayed3 delayed3 vss cap_cmim w=2.45u l=2.45u
xdummy_delayed4 delayed4 vss cap_cmim w=2.00u l=2.00u
xdummy_delayed6 delayed6 vss cap_cmim w=1.41u l=1.41u
xdummy_delayed8 delayed8 vss cap_cmim w=2.00u l=2.00u
xdummy_delayed9 delayed9 vss cap_cmim w=2.45u l=2.45u
xdummy_delayed10 delayed10 vss cap_cmim w=2.45u l=2.45u

* REQUEST SYNCHRONISER
* The flops capture at the rising edge of p7, and the latches open at the next rising edge of
* p1, after the p0 pulse has ended in every sequence and before p2. The selects then change
* while no sequence is high. Every sequence holds p0, so the first edge after a change comes
* one new half period after p0.
* The flops have no reset. The phases must run for three cycles under rst to clear them.
xsync_p sync_clock p7 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ three flop clocks
xsync_n sync_clock p7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xsync1 req sync_clock sync1 vdd vss sync_flop
xsync2 sync1 sync_clock sync2 vdd vss sync_flop
xsync3 sync2 sync_clock sync3 vdd vss sync_flop
xchange sync2 sync3 p1 load load_b vdd vss change_detect

* RESET
xrst_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u  $ four output resets, static
xrst_n rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT 0
xlatch0_0 sel0_0 load load_b rst bit0_0 bit_b0_0 vdd vss sel_latch
xlatch0_1 sel0_1 load load_b rst bit0_1 bit_b0_1 vdd vss sel_latch
xlatch0_2 sel0_2 load load_b rst bit0_2 bit_b0_2 vdd vss sel_latch
xmux0 seq1 seq2 seq3 seq4 bit0_0 bit_b0_0 bit0_1 bit_b0_1 bit0_2 bit_b0_2 clk_out0 clock0 vdd vss sel_mux
xtoggle0 clock0 rst_b clk_out0 state0 vdd vss toggle
xout0 state0 clk_out0 vdd vss out_inverter

* OUTPUT 1
xlatch1_0 sel1_0 load load_b rst bit1_0 bit_b1_0 vdd vss sel_latch
xlatch1_1 sel1_1 load load_b rst bit1_1 bit_b1_1 vdd vss sel_latch
xlatch1_2 sel1_2 load load_b rst bit1_2 bit_b1_2 vdd vss sel_latch
xmux1 seq1 seq2 seq3 seq4 bit1_0 bit_b1_0 bit1_1 bit_b1_1 bit1_2 bit_b1_2 clk_out1 clock1 vdd vss sel_mux
xtoggle1 clock1 rst_b clk_out1 state1 vdd vss toggle
xout1 state1 clk_out1 vdd vss out_inverter

* OUTPUT 2
xlatch2_0 sel2_0 load load_b rst bit2_0 bit_b2_0 vdd vss sel_latch
xlatch2_1 sel2_1 load load_b rst bit2_1 bit_b2_1 vdd vss sel_latch
xlatch2_2 sel2_2 load load_b rst bit2_2 bit_b2_2 vdd vss sel_latch
xmux2 seq1 seq2 seq3 seq4 bit2_0 bit_b2_0 bit2_1 bit_b2_1 bit2_2 bit_b2_2 clk_out2 clock2 vdd vss sel_mux
xtoggle2 clock2 rst_b clk_out2 state2 vdd vss toggle
xout2 state2 clk_out2 vdd vss out_inverter

* OUTPUT 3
xlatch3_0 sel3_0 load load_b rst bit3_0 bit_b3_0 vdd vss sel_latch
xlatch3_1 sel3_1 load load_b rst bit3_1 bit_b3_1 vdd vss sel_latch
xlatch3_2 sel3_2 load load_b rst bit3_2 bit_b3_2 vdd vss sel_latch
xmux3 seq1 seq2 seq3 seq4 bit3_0 bit_b3_0 bit3_1 bit_b3_1 bit3_2 bit_b3_2 clk_out3 clock3 vdd vss sel_mux
xtoggle3 clock3 rst_b clk_out3 state3 vdd vss toggle
xout3 state3 clk_out3 vdd vss out_inverter

* WIRE ESTIMATES
cphase0 p0 vss 2f  $ local
cphase1 p1 vss 2f  $ local
cphase2 p2 vss 2f  $ local
cphase3 p3 vss 2f  $ local
cphase4 p4 vss 2f  $ local
cphase5 p5 vss 2f  $ local
cphase6 p6 vss 2f  $ local
cphase7 p7 vss 2f  $ local
cphase8 p8 vss 2f  $ local
cphase9 p9 vss 2f  $ local
cphase10 p10 vss 2f  $ local
cphase11 p11 vss 2f  $ local
cdelayed0 delayed0 vss 3f  $ to the sequence cells
cdelayed2 delayed2 vss 3f  $ to the sequence cells
cdelayed3 delayed3 vss 3f  $ to the sequence cells
cdelayed4 delayed4 vss 3f  $ to the sequence cells
cdelayed6 delayed6 vss 3f  $ to the sequence cells
cdelayed8 delayed8 vss 3f  $ to the sequence cells
cdelayed9 delayed9 vss 3f  $ to the sequence cells
cdelayed10 delayed10 vss 3f  $ to the sequence cells
cseq1 seq1 vss 10f  $ crosses the four outputs
cseq2 seq2 vss 10f  $ crosses the four outputs
cseq3 seq3 vss 10f  $ crosses the four outputs
cseq4 seq4 vss 10f  $ crosses the four outputs
cload load vss 10f  $ crosses the four outputs
cload_b load_b vss 10f  $ crosses the four outputs
crst_b rst_b vss 10f  $ crosses the four outputs
csync sync_clock vss 3f  $ local
cclock0 clock0 vss 2f  $ local
cclock1 clock1 vss 2f  $ local
cclock2 clock2 vss 2f  $ local
cclock3 clock3 vss 2f  $ local

.ends combiner
