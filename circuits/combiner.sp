.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2 req rst clk_out0 clk_out1 clk_out2 clk_out3 vdd vss

* TERMS
* Every phase drives one term cell, or a dummy where its term is not used, so all twelve
* see about the same load. term_b(k) is low from the rising edge of p(k) to that of p(k+1).
xterm0 p0 phase_b1 phase_b0 term_b0 vdd vss phase_term
xterm1 p1 phase_b2 phase_b1 term_b1 vdd vss phase_term
xterm2 p2 phase_b3 phase_b2 term_b2 vdd vss phase_term
xterm3 p3 phase_b4 phase_b3 term_b3 vdd vss phase_term
xterm4 p4 phase_b5 phase_b4 term_b4 vdd vss phase_term
xterm5 p5 phase_b5 vdd vss phase_dummy
xterm6 p6 phase_b7 phase_b6 term_b6 vdd vss phase_term
xterm7 p7 phase_b7 vdd vss phase_dummy
xterm8 p8 phase_b9 phase_b8 term_b8 vdd vss phase_term
xterm9 p9 phase_b10 phase_b9 term_b9 vdd vss phase_term
xterm10 p10 phase_b11 phase_b10 term_b10 vdd vss phase_term
xterm11 p11 phase_b11 vdd vss phase_dummy

* SEQUENCES
* x2 and x3 join two sequences of alternate terms, so each set of rising output edges
* passes one of them alone. Every line to the select muxes has its own driver.
xsequence1 term_b0 term_b6 half1 vdd vss sequence_or2
xsequence2 term_b0 term_b4 term_b8 half2 vdd vss sequence_or3
xsequence3 term_b3 term_b9 half3 vdd vss sequence_or2
xsequence4 term_b2 term_b6 term_b10 half4 vdd vss sequence_or3
xbuffer1 half1 seq1 vdd vss sequence_buffer
xbuffer2 half2 seq2 vdd vss sequence_buffer
xjoin3 half1 half3 seq3 vdd vss sequence_join
xjoin4 half2 half4 seq4 vdd vss sequence_join
xdummy3 half3 vss cap_cmim w=1.73u l=1.73u  $ stands for the buffer on half1
xdummy4 half4 vss cap_cmim w=1.73u l=1.73u  $ stands for the buffer on half2

* TERM LOAD BALANCE
* Every used term carries 8 um of sequence gates, as terms 0 and 6 do, or mim of the
* same charge in their place (about 1.6 fF a um of gate, as a 1 um square of mim).
xpad2 term_b2 vss cap_cmim w=1.87u l=1.87u
xpad3 term_b3 vss cap_cmim w=2.12u l=2.12u
xpad4 term_b4 vss cap_cmim w=1.87u l=1.87u
xpad8 term_b8 vss cap_cmim w=1.87u l=1.87u
xpad9 term_b9 vss cap_cmim w=2.12u l=2.12u
xpad10 term_b10 vss cap_cmim w=1.87u l=1.87u

* REQUEST SYNCHRONISER
* The flops capture at the rising edge of p8 and the latches are open from the rising edge
* of p1 to that of p2, when every sequence is low. Every sequence holds p0, so the first
* edge after a change comes one new half period after p0.
* The flops have no reset. The phases must run for three cycles under rst to clear them.
xsync1 req phase_b8 sync1 vdd vss sync_flop
xsync2 sync1 phase_b8 sync2 vdd vss sync_flop
xsync3 sync2 phase_b8 sync3 vdd vss sync_flop
xchange sync2 sync3 term_b1 load load_b vdd vss change_detect

* OUTPUT 0
xlatch0_0 sel0_0 load load_b rst bit0_0 bit_b0_0 vdd vss sel_latch
xlatch0_1 sel0_1 load load_b rst bit0_1 bit_b0_1 vdd vss sel_latch
xlatch0_2 sel0_2 load load_b rst bit0_2 bit_b0_2 vdd vss sel_latch
xmux0 seq1 seq2 seq3 seq4 bit0_0 bit_b0_0 bit0_1 bit_b0_1 bit0_2 bit_b0_2 clk_out0 clock0 vdd vss sel_mux
xtoggle0 clock0 clk_out0 state0 vdd vss toggle
xout0 state0 clk_out0 vdd vss out_inverter

* OUTPUT 1
xlatch1_0 sel1_0 load load_b rst bit1_0 bit_b1_0 vdd vss sel_latch
xlatch1_1 sel1_1 load load_b rst bit1_1 bit_b1_1 vdd vss sel_latch
xlatch1_2 sel1_2 load load_b rst bit1_2 bit_b1_2 vdd vss sel_latch
xmux1 seq1 seq2 seq3 seq4 bit1_0 bit_b1_0 bit1_1 bit_b1_1 bit1_2 bit_b1_2 clk_out1 clock1 vdd vss sel_mux
xtoggle1 clock1 clk_out1 state1 vdd vss toggle
xout1 state1 clk_out1 vdd vss out_inverter

* OUTPUT 2
xlatch2_0 sel2_0 load load_b rst bit2_0 bit_b2_0 vdd vss sel_latch
xlatch2_1 sel2_1 load load_b rst bit2_1 bit_b2_1 vdd vss sel_latch
xlatch2_2 sel2_2 load load_b rst bit2_2 bit_b2_2 vdd vss sel_latch
xmux2 seq1 seq2 seq3 seq4 bit2_0 bit_b2_0 bit2_1 bit_b2_1 bit2_2 bit_b2_2 clk_out2 clock2 vdd vss sel_mux
xtoggle2 clock2 clk_out2 state2 vdd vss toggle
xout2 state2 clk_out2 vdd vss out_inverter

* OUTPUT 3
xlatch3_0 sel3_0 load load_b rst bit3_0 bit_b3_0 vdd vss sel_latch
xlatch3_1 sel3_1 load load_b rst bit3_1 bit_b3_1 vdd vss sel_latch
xlatch3_2 sel3_2 load load_b rst bit3_2 bit_b3_2 vdd vss sel_latch
xmux3 seq1 seq2 seq3 seq4 bit3_0 bit_b3_0 bit3_1 bit_b3_1 bit3_2 bit_b3_2 clk_out3 clock3 vdd vss sel_mux
xtoggle3 clock3 clk_out3 state3 vdd vss toggle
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
cphase_b0 phase_b0 vss 1f  $ to the next term cell
cphase_b1 phase_b1 vss 1f  $ to the next term cell
cphase_b2 phase_b2 vss 1f  $ to the next term cell
cphase_b3 phase_b3 vss 1f  $ to the next term cell
cphase_b4 phase_b4 vss 1f  $ to the next term cell
cphase_b5 phase_b5 vss 1f  $ to the next term cell
cphase_b6 phase_b6 vss 1f  $ to the next term cell
cphase_b7 phase_b7 vss 1f  $ to the next term cell
cphase_b8 phase_b8 vss 1f  $ to the next term cell
cphase_b9 phase_b9 vss 1f  $ to the next term cell
cphase_b10 phase_b10 vss 1f  $ to the next term cell
cphase_b11 phase_b11 vss 1f  $ to the next term cell
cterm0 term_b0 vss 3f  $ to the sequence cells
cterm2 term_b2 vss 3f  $ to the sequence cells
cterm3 term_b3 vss 3f  $ to the sequence cells
cterm4 term_b4 vss 3f  $ to the sequence cells
cterm6 term_b6 vss 3f  $ to the sequence cells
cterm8 term_b8 vss 3f  $ to the sequence cells
cterm9 term_b9 vss 3f  $ to the sequence cells
cterm10 term_b10 vss 3f  $ to the sequence cells
cseq1 seq1 vss 10f  $ crosses the four outputs
chalf1 half1 vss 2f  $ local
chalf2 half2 vss 2f  $ local
chalf3 half3 vss 2f  $ local
chalf4 half4 vss 2f  $ local
cseq2 seq2 vss 10f  $ crosses the four outputs
cseq3 seq3 vss 10f  $ crosses the four outputs
cseq4 seq4 vss 10f  $ crosses the four outputs
cload load vss 10f  $ crosses the four outputs
cload_b load_b vss 10f  $ crosses the four outputs
csync phase_b8 vss 3f  $ to the synchroniser
cclock0 clock0 vss 2f  $ local
cclock1 clock1 vss 2f  $ local
cclock2 clock2 vss 2f  $ local
cclock3 clock3 vss 2f  $ local

.ends combiner
