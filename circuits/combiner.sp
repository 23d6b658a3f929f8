.subckt combiner p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2 req rst clk_out0 clk_out1 clk_out2 clk_out3 vdd vss

* PHASE BUFFERS
* Every phase gets the same buffer, so the interpolators see equal loads.
xbuffer0 p0 phase0 vdd vss phase_buffer
xbuffer1 p1 phase1 vdd vss phase_buffer
xbuffer2 p2 phase2 vdd vss phase_buffer
xbuffer3 p3 phase3 vdd vss phase_buffer
xbuffer4 p4 phase4 vdd vss phase_buffer
xbuffer5 p5 phase5 vdd vss phase_buffer
xbuffer6 p6 phase6 vdd vss phase_buffer
xbuffer7 p7 phase7 vdd vss phase_buffer
xbuffer8 p8 phase8 vdd vss phase_buffer
xbuffer9 p9 phase9 vdd vss phase_buffer
xbuffer10 p10 phase10 vdd vss phase_buffer
xbuffer11 p11 phase11 vdd vss phase_buffer

* PULSES
* Phases 1, 5, 7 and 11 end at their buffers until a sequence uses them.
xpulse0 phase0 pulse_b0 delayed0 vdd vss pulse
xpulse2 phase2 pulse_b2 delayed2 vdd vss pulse
xpulse3 phase3 pulse_b3 delayed3 vdd vss pulse
xpulse4 phase4 pulse_b4 delayed4 vdd vss pulse
xpulse6 phase6 pulse_b6 delayed6 vdd vss pulse
xpulse8 phase8 pulse_b8 delayed8 vdd vss pulse
xpulse9 phase9 pulse_b9 delayed9 vdd vss pulse
xpulse10 phase10 pulse_b10 delayed10 vdd vss pulse

* SEQUENCES
xsequence1 pulse_b0 pulse_b6 seq1 seq_b1 vdd vss sequence_or2
xsequence2 pulse_b0 pulse_b4 pulse_b8 seq2 seq_b2 vdd vss sequence_or3
xsequence3 pulse_b0 pulse_b3 pulse_b6 pulse_b9 seq3 seq_b3 vdd vss sequence_or4
xsequence4 pulse_b0 pulse_b2 pulse_b4 pulse_b6 pulse_b8 pulse_b10 seq4 seq_b4 vdd vss sequence_or6

* PULSE LOAD BALANCE
* Each pulse drives between one and four sequence inputs, and the difference would move its edge.
* Every pulse is brought to four inputs with mim dummies of about 2.5 fF, one pmos gate each.
xdummy2_0 pulse_b2 vss cap_cmim w=1.3u l=1.3u
xdummy2_1 pulse_b2 vss cap_cmim w=1.3u l=1.3u
xdummy2_2 pulse_b2 vss cap_cmim w=1.3u l=1.3u
xdummy3_0 pulse_b3 vss cap_cmim w=1.3u l=1.3u
xdummy3_1 pulse_b3 vss cap_cmim w=1.3u l=1.3u
xdummy3_2 pulse_b3 vss cap_cmim w=1.3u l=1.3u
xdummy4_0 pulse_b4 vss cap_cmim w=1.3u l=1.3u
xdummy4_1 pulse_b4 vss cap_cmim w=1.3u l=1.3u
xdummy6_0 pulse_b6 vss cap_cmim w=1.3u l=1.3u
xdummy8_0 pulse_b8 vss cap_cmim w=1.3u l=1.3u
xdummy8_1 pulse_b8 vss cap_cmim w=1.3u l=1.3u
xdummy9_0 pulse_b9 vss cap_cmim w=1.3u l=1.3u
xdummy9_1 pulse_b9 vss cap_cmim w=1.3u l=1.3u
xdummy9_2 pulse_b9 vss cap_cmim w=1.3u l=1.3u
xdummy10_0 pulse_b10 vss cap_cmim w=1.3u l=1.3u
xdummy10_1 pulse_b10 vss cap_cmim w=1.3u l=1.3u
xdummy10_2 pulse_b10 vss cap_cmim w=1.3u l=1.3u

* REQUEST SYNCHRONISER
* Clocked from a second buffer behind the delay node of the P0 pulse, which sets only the width
* of that pulse and not its edge. The flops capture on the falling edge, just after P0 rises.
* They have no reset, so the phases must run for three P0 cycles of rst to flush a power-up state.
xbuffer_sync delayed0 sync_clock vdd vss phase_buffer
xsync1 req sync_clock sync1 sync1_b vdd vss sync_flop
xsync2 sync1 sync_clock sync2 sync2_b vdd vss sync_flop
xsync3 sync2 sync_clock sync3 sync3_b vdd vss sync_flop
xchange sync2 sync2_b sync3 sync3_b load load_b vdd vss change_detect

* OUTPUTS
* Code 0 keeps the x1 sequence running with the next state held low, so an output that was high
* falls on its next edge and then stays low.

* OUTPUT 0
xsel0_0 sel0_0 load load_b rst bit0_0 bit_b0_0 vdd vss sel_latch
xsel0_1 sel0_1 load load_b rst bit0_1 bit_b0_1 vdd vss sel_latch
xsel0_2 sel0_2 load load_b rst bit0_2 bit_b0_2 vdd vss sel_latch
xdecoder0 bit0_0 bit_b0_0 bit0_1 bit_b0_1 bit0_2 enable0_1 enable0_2 enable0_3 vdd vss sel_decoder
xgate0_1 enable0_1 seq1 seq_b1 gated_b0_1 vdd vss latch_gate
xgate0_2 enable0_2 seq2 seq_b2 gated_b0_2 vdd vss latch_gate
xgate0_3 enable0_3 seq3 seq_b3 gated_b0_3 vdd vss latch_gate
xgate0_4 bit0_2 seq4 seq_b4 gated_b0_4 vdd vss latch_gate
xtoggle0 gated_b0_1 gated_b0_2 gated_b0_3 gated_b0_4 enable0_1 bit_b0_0 rst toggle0 vdd vss toggle
xout0 toggle0 clk_out0 vdd vss out_inverter

* OUTPUT 1
xsel1_0 sel1_0 load load_b rst bit1_0 bit_b1_0 vdd vss sel_latch
xsel1_1 sel1_1 load load_b rst bit1_1 bit_b1_1 vdd vss sel_latch
xsel1_2 sel1_2 load load_b rst bit1_2 bit_b1_2 vdd vss sel_latch
xdecoder1 bit1_0 bit_b1_0 bit1_1 bit_b1_1 bit1_2 enable1_1 enable1_2 enable1_3 vdd vss sel_decoder
xgate1_1 enable1_1 seq1 seq_b1 gated_b1_1 vdd vss latch_gate
xgate1_2 enable1_2 seq2 seq_b2 gated_b1_2 vdd vss latch_gate
xgate1_3 enable1_3 seq3 seq_b3 gated_b1_3 vdd vss latch_gate
xgate1_4 bit1_2 seq4 seq_b4 gated_b1_4 vdd vss latch_gate
xtoggle1 gated_b1_1 gated_b1_2 gated_b1_3 gated_b1_4 enable1_1 bit_b1_0 rst toggle1 vdd vss toggle
xout1 toggle1 clk_out1 vdd vss out_inverter

* OUTPUT 2
xsel2_0 sel2_0 load load_b rst bit2_0 bit_b2_0 vdd vss sel_latch
xsel2_1 sel2_1 load load_b rst bit2_1 bit_b2_1 vdd vss sel_latch
xsel2_2 sel2_2 load load_b rst bit2_2 bit_b2_2 vdd vss sel_latch
xdecoder2 bit2_0 bit_b2_0 bit2_1 bit_b2_1 bit2_2 enable2_1 enable2_2 enable2_3 vdd vss sel_decoder
xgate2_1 enable2_1 seq1 seq_b1 gated_b2_1 vdd vss latch_gate
xgate2_2 enable2_2 seq2 seq_b2 gated_b2_2 vdd vss latch_gate
xgate2_3 enable2_3 seq3 seq_b3 gated_b2_3 vdd vss latch_gate
xgate2_4 bit2_2 seq4 seq_b4 gated_b2_4 vdd vss latch_gate
xtoggle2 gated_b2_1 gated_b2_2 gated_b2_3 gated_b2_4 enable2_1 bit_b2_0 rst toggle2 vdd vss toggle
xout2 toggle2 clk_out2 vdd vss out_inverter

* OUTPUT 3
xsel3_0 sel3_0 load load_b rst bit3_0 bit_b3_0 vdd vss sel_latch
xsel3_1 sel3_1 load load_b rst bit3_1 bit_b3_1 vdd vss sel_latch
xsel3_2 sel3_2 load load_b rst bit3_2 bit_b3_2 vdd vss sel_latch
xdecoder3 bit3_0 bit_b3_0 bit3_1 bit_b3_1 bit3_2 enable3_1 enable3_2 enable3_3 vdd vss sel_decoder
xgate3_1 enable3_1 seq1 seq_b1 gated_b3_1 vdd vss latch_gate
xgate3_2 enable3_2 seq2 seq_b2 gated_b3_2 vdd vss latch_gate
xgate3_3 enable3_3 seq3 seq_b3 gated_b3_3 vdd vss latch_gate
xgate3_4 bit3_2 seq4 seq_b4 gated_b3_4 vdd vss latch_gate
xtoggle3 gated_b3_1 gated_b3_2 gated_b3_3 gated_b3_4 enable3_1 bit_b3_0 rst toggle3 vdd vss toggle
xout3 toggle3 clk_out3 vdd vss out_inverter

* WIRE ESTIMATES
cphase0 phase0 vss 2f  $ local
cphase1 phase1 vss 2f  $ local
cphase2 phase2 vss 2f  $ local
cphase3 phase3 vss 2f  $ local
cphase4 phase4 vss 2f  $ local
cphase5 phase5 vss 2f  $ local
cphase6 phase6 vss 2f  $ local
cphase7 phase7 vss 2f  $ local
cphase8 phase8 vss 2f  $ local
cphase9 phase9 vss 2f  $ local
cphase10 phase10 vss 2f  $ local
cphase11 phase11 vss 2f  $ local
cpulse0 pulse_b0 vss 5f  $ to the sequence cells
cpulse2 pulse_b2 vss 5f  $ to the sequence cells
cpulse3 pulse_b3 vss 5f  $ to the sequence cells
cpulse4 pulse_b4 vss 5f  $ to the sequence cells
cpulse6 pulse_b6 vss 5f  $ to the sequence cells
cpulse8 pulse_b8 vss 5f  $ to the sequence cells
cpulse9 pulse_b9 vss 5f  $ to the sequence cells
cpulse10 pulse_b10 vss 5f  $ to the sequence cells
cseq1 seq1 vss 10f  $ crosses the four outputs
cseq_b1 seq_b1 vss 10f  $ crosses the four outputs
cseq2 seq2 vss 10f  $ crosses the four outputs
cseq_b2 seq_b2 vss 10f  $ crosses the four outputs
cseq3 seq3 vss 10f  $ crosses the four outputs
cseq_b3 seq_b3 vss 10f  $ crosses the four outputs
cseq4 seq4 vss 10f  $ crosses the four outputs
cseq_b4 seq_b4 vss 10f  $ crosses the four outputs
cload load vss 10f  $ crosses the four outputs
cload_b load_b vss 10f  $ crosses the four outputs
csync sync_clock vss 3f  $ local
cgated0_1 gated_b0_1 vss 2f  $ local
cgated0_2 gated_b0_2 vss 2f  $ local
cgated0_3 gated_b0_3 vss 2f  $ local
cgated0_4 gated_b0_4 vss 2f  $ local
cgated1_1 gated_b1_1 vss 2f  $ local
cgated1_2 gated_b1_2 vss 2f  $ local
cgated1_3 gated_b1_3 vss 2f  $ local
cgated1_4 gated_b1_4 vss 2f  $ local
cgated2_1 gated_b2_1 vss 2f  $ local
cgated2_2 gated_b2_2 vss 2f  $ local
cgated2_3 gated_b2_3 vss 2f  $ local
cgated2_4 gated_b2_4 vss 2f  $ local
cgated3_1 gated_b3_1 vss 2f  $ local
cgated3_2 gated_b3_2 vss 2f  $ local
cgated3_3 gated_b3_3 vss 2f  $ local
cgated3_4 gated_b3_4 vss 2f  $ local

.ends combiner
