Phase combiner
==============

The combiner builds the four fabric clocks from the twelve interpolated phases. Each output toggles on the rising edge of every phase in its sequence, so only rising phase edges time an output. It has 299 transistors (sg13_lv_nmos and sg13_lv_pmos reached from ``.subckt combiner``, mim dummies and wire capacitors not counted), against 543 in the first design.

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

Pulses and sequences
--------------------

Each of the eight phases that a sequence uses has a slow inverter (``edge_delay``) whose output falls about 250 ps after the phase rises. A pulse is a pair of NMOS in series, the phase at the top and its delayed inverse below, so it lasts from the rising phase edge until the delayed node falls. The pulses of one sequence pull a shared node low against a weak PMOS, and an inverter drives the sequence line to the four outputs (``sequence_or2`` to ``sequence_or6``). Every term of a sequence is the same stack, so all edges of an output pass the same devices.

The phase inputs have no buffers. Each phase input carries four term gates and one delay inverter, or mim dummies of the same charge (about 8 fF with its wire), so the interpolators see equal loads. Every delayed node carries four 2 µm term gates or dummies, so every pulse has the same width.

Outputs
-------

Each output has three select latches, a select mux and a toggle flop with its output inverter.

- ``sel_latch`` is a transmission gate, an inverter and a weak keeper. rst clears it to code 0.
- ``sel_mux`` decodes the latched code in the stacks that pick one sequence, and inverts the result into the clock of the toggle. Only the stack of the present code conducts. Code 0 keeps the x1 stack open only while the output is high.
- ``toggle`` is a flop of one clock phase whose input is its own output. Its output node floats low for half an output period at most, and a weak PMOS holds it high while the output is low. rst pulls it high, which holds the output low at once.
- ``out_inverter`` is one inverter of 10 µm and 5 µm into the 100 fF load.

Ratio change
------------

The logic sets the selects and toggles ``req`` one reference cycle later. Three flops (``sync_flop``) clocked at the rising edge of P7 synchronise ``req`` and hold its last value, and ``change_detect`` compares the two. On a change the select latches open at the next rising edge of P1 and stay open until P1 falls. P1 comes after the P0 pulse has ended in every sequence, and the selects settle before the P2 pulse, so they never change while a sequence line is high. Every sequence contains P0, so the first edge after a change comes one new half period after P0, and no high or low time is shorter than the shorter of the two half periods.

The synchroniser flops have no reset. The phases must run for three cycles while rst is high to clear a power-up state. A change then seen after the release only reloads the selects that are already present.

Timing that verification needs:

- from the rising edge of P1 to settled selects, under 30° of the ring period (417 ps at 200 MHz),
- the P0 pulse on every sequence line ends before the rising edge of P1,
- ``req`` stays unchanged for at least three ring periods after a toggle, and the selects do not change while the latches are open.

Results
-------

The combiner bench (``benches/combiner.py``) drives the combiner from twelve pulse sources at 200 MHz through inverters of the interpolator's output size. Each phase falls as an interpolator block's phases do, 108° after the first phase of its block rises. The bench loads each output with 100 fF, loads the start codes 1 to 4 and measures them from 35 to 65 ns. It then writes nine rounds of new codes, in which every output changes at each round, into and out of off too. A high or low time under 90 % of the shorter half period either side of a change counts as a runt, and an output that does not run at its new code in the last 8 ns of a round counts as wrong.

All figures below are schematic, from the combiner bench with the first combiner's circuits of commit a317d12 and the remade ones of commit 2756c37 (the same circuits as the head of this branch). CPU is that of the one ngspice run, on a machine shared with other runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (tt, 1.2 V, 27 °C)
     - First combiner
     - Remade combiner
   * - Transistors
     - 543
     - 299
   * - Output frequencies at codes 1 to 4 (MHz)
     - 200.00, 299.99, 400.00, 599.99
     - 200.01, 300.00, 399.99, 599.98
   * - TIE of clk_out3, rising edges, peak to peak (ps)
     - 3.45
     - 16.83
   * - TIE of clk_out1 (ps)
     - 3.42
     - 0.81
   * - Duty of outputs 0 to 3 (%)
     - 49.8, 49.8, 49.8, 49.6
     - 50.9, 51.7, 51.8, 53.1
   * - Supply current with 100 fF loads (mA)
     - 1.013
     - 0.664
   * - Runts and wrong ratios over nine rounds
     - 0 and 0
     - 0 and 0
   * - CPU of the whole bench run, 338 ns (s)
     - 1066.7
     - 499.0
   * - CPU of a 40 ns run (s)
     - 114.0
     - 48.5 and 60.8 in two runs

With phases that are each high for half a period the remade combiner's clk_out3 TIE is 31.6 ps (steady run, tt). At the corners the remade combiner is not yet right:

- slow (ss, 1.14 V, 125 °C): steady figures hold (clk_out3 TIE 19.8 ps, duty up to 53.4 %), but the first x3 half period after the change from x3/2 is 733 ps, 88 % of 833 ps, because the selects settle as the P2 pulse arrives (2 runts by the bench's rule),
- fast (ff, 1.26 V, -40 °C): the x2 output runs at 200 MHz and the x3 output at 400 MHz, with 6 runts, and 15 of the 36 output rounds end at a wrong ratio, because some pulses are only 100 ps wide and a dip of the toggle's floating node is not restored.

The bench is run with a corner header from ``signoff sim`` as ``python3 benches/combiner.py --header FILE --vdd VOLTS``. ``--steady`` stops after the start codes, ``--slice NS`` prints only the CPU of a run of that length, and ``--even`` makes every phase high for half a period.
