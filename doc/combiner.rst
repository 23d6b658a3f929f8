Phase combiner
==============

The combiner builds the four fabric clocks from the twelve interpolated phases. Each output toggles on the rising edge of every phase in its sequence, and every gate on the way is static CMOS. It has 445 transistors (sg13_lv_nmos and sg13_lv_pmos reached from ``.subckt combiner``, mim dummies and wire capacitors not counted), against 299 in the ratioed combiner before it and 543 in the first one.

.. list-table::
   :header-rows: 1
   :widths: 15 40 15

   * - Code
     - Phases whose rising edges toggle the output
     - At 200 MHz
   * - 0
     - none, the output falls on its next P0 or P6 edge and stays low
     - off
   * - 1
     - P0 P6
     - 200 MHz
   * - 2
     - P0 P4 P8
     - 300 MHz
   * - 3
     - P0 P3 P6 P9
     - 400 MHz
   * - 4
     - P0 P2 P4 P6 P8 P10
     - 600 MHz

Codes 5 to 7 are not used by the logic and have not been simulated.

Terms
-----

Each phase drives one ``phase_term`` cell: an inverter that gives its complement and a NAND of the phase and the next phase's complement. ``term_b(k)`` is therefore low from the rising edge of P(k) to that of P(k+1), 30° at every corner, and no inverter delay sets a pulse width. Terms 5, 7 and 11 are not used, and those phases drive a ``phase_dummy`` with the same gates, so all twelve phases carry the same load. Terms whose sequence gates are fewer than those of terms 0 and 6 get mim pads of the same charge.

Term 1 is the load window of the select latches, and the complement of P8 clocks the synchroniser.

Sequences
---------

Four NANDs of terms (``sequence_or2`` and ``sequence_or3``) give the half sequences below. Their pull-downs are two stacks in opposite orders. A stack node between a term's device and the output rises with the output, so in one stack the term nearest the output would be the quickest, and over both stacks every term charges the same capacitance.

.. list-table::
   :header-rows: 1
   :widths: 15 25 40

   * - Line
     - Terms
     - Driver
   * - seq1 (x1)
     - 0 6
     - ``sequence_buffer``
   * - seq2 (x3/2)
     - 0 4 8
     - ``sequence_buffer``
   * - seq3 (x2)
     - 0 6 and 3 9
     - ``sequence_join`` (NOR of the two halves and an inverter)
   * - seq4 (x3)
     - 0 4 8 and 2 6 10
     - ``sequence_join``

An output toggles on every edge of its sequence, so its rising edges all come from one half of a joined sequence. A delay between the two halves therefore moves the duty and not the rising-edge timing. Every line to the select muxes has its own inverter driver, so none of them hangs on a stack.

Outputs
-------

Each output has three select latches, a select mux, a toggle and its output inverter.

- ``sel_latch`` is a transmission gate, an inverter and a weak keeper. rst clears it to code 0.
- ``sel_mux`` has one NAND for each sequence, enabled by the code bits, and a NAND of those four gives the clock. Only the enabled gate moves, so every edge of an output passes the same devices. For code 0 the x1 gate is enabled only while the output is high, so a high output falls on its next P0 or P6 edge. That clock pulse ends as soon as the output has fallen.
- ``toggle`` is a static master-slave flop with transmission gates and weak keepers. Its input is the output itself, so the output inverts on every rising clock edge. The master inverter's pmos and the slave inverter's nmos are sized so that a rising and a falling output follow the clock by about the same time, which keeps the duty within 0.7 % of 50 % (see the results).
- ``out_inverter`` is one inverter of 10 µm and 5 µm into the 100 fF load.

Ratio change
------------

The logic writes the selects and toggles ``req`` one reference cycle later. Three flops (``sync_flop``) clocked on the rising edge of P8 synchronise ``req`` and hold its last value, and ``change_detect`` compares the last two. After a change the latches are open while term 1 is low, from the rising edge of P1 to that of P2, delayed by two long inverters. Every sequence line ends its P0 term at the rising edge of P1 and falls within about 350 ps at slow, and no term starts before P2, so the selects change while every line is low and the clock stays low. The delay places the select change between those two events at every corner. Every sequence holds P0, so the first edge after a change comes one new half period after P0, and no high or low time is shorter than the shorter of the two half periods.

The synchroniser flops have no reset. The phases must run for three cycles while rst is high to clear a power-up state, and rst holds the outputs low from the first P0 or P6 edge on.

Timing that verification needs:

- every sequence line below a quarter of vdd before the first select bit moves, and every bit settled before the next term reaches a line (the bench prints both margins),
- ``req`` unchanged for at least three ring periods after a toggle, and the selects unchanged while the latches are open.

Results
-------

The combiner bench (``benches/combiner.py``, the ``combiner`` bench in ``signoff/cayfab.toml``) drives four interpolator blocks and their bias from four quadrature phases, each a 100 ps pulse source through an inverter of 2 µm and 4 µm, and the bias copy from a pmos mirror on 40 µA. The twelve interpolated phases drive the combiner, and each output carries 100 fF. After rst the bench loads the start codes 3, 2, 1 and 4 (clk_out3 at x3) and measures the steady figures from 28 to 48 ns. Five rounds of 30 ns follow, in which every output changes, so the four outputs together make each of the 20 ordered changes among the five codes once, the change from x3/2 to x3 among them. The selects move 10 ns before each toggle of req, and the toggles fall at scattered fractions of the ring period.

- A high or low time under 90 % of the shorter half period either side of a change is a runt.
- A round is wrong when, in its last 8 ns, an interval is more than 10 % off the new half period or too few edges come, or when an output set to off is not low and still.
- The TIE of clk_out3 is the peak-to-peak residue of its rising edges in the steady window after a straight-line fit.

The rows are ``combiner_runts`` and ``combiner_wrong_ratio`` (max 0) and ``combiner_tie`` (max 5 ps). All figures below are schematic, from ``signoff sim signoff/cayfab.toml combiner`` at commit aca8c40 (runs ``build/comb_tt5``, ``build/comb_slow5`` and ``build/comb_fast5``). CPU is that of the one ngspice run of 203 ns, on a machine shared with other simulations.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow (ss, 1.14 V, 125 °C)
     - fast (ff, 1.26 V, -40 °C)
   * - Runts
     - 0
     - 0
     - 0
   * - Wrong-ratio rounds (of 24)
     - 0
     - 0
     - 0
   * - TIE of clk_out3, rising edges (ps)
     - 2.46
     - 3.33
     - 1.77
   * - TIE of clk_out3, falling edges (ps)
     - 2.60
     - 3.08
     - 2.51
   * - TIE of the phases that the rising edges follow (ps)
     - 6.99
     - 10.66
     - 7.30
   * - Output frequencies at codes 3, 2, 1, 4 (MHz)
     - 400.02, 299.97, 200.01, 600.01
     - 400.01, 299.93, 200.01, 600.04
     - 400.02, 299.99, 200.01, 600.02
   * - Duty of outputs 0 to 3 (%)
     - 50.40, 50.25, 50.05, 50.01
     - 50.54, 50.59, 50.24, 50.12
     - 50.67, 50.36, 50.14, 50.39
   * - Shortest interval across a change, share of the shorter half period
     - 0.975
     - 0.953
     - 0.975
   * - The same across the change from x3/2 to x3
     - 0.997
     - 0.993
     - 0.991
   * - Select bits after the sequence lines fall (ps)
     - 123
     - 177
     - 90
   * - Select bits before the next term (ps)
     - 273
     - 230
     - 310
   * - Supply current with 100 fF loads (mA)
     - 0.838
     - 0.780
     - 0.901
   * - CPU (s)
     - 162.0
     - 168.5
     - 209.7

The interpolated phases are not evenly spaced on this bench, and the rising edges of P0, P4 and P8 (or P2, P6 and P10) alone have the TIE in the table. The combiner's own edge pattern partly cancels that, and the figures above are those of the outputs. A combiner with no pattern of its own would miss the 5 ps row on these phases.

The bench is run with a corner header from ``signoff sim``, or as ``python3 benches/combiner.py --header FILE --netlist FILE --vdd VOLTS --folder DIR``. ``--slice NS`` prints only the CPU of a run of that length. It stops with an error when PDK_ROOT is not set.
