Ring noise budget
=================

ngspice has no periodic noise analysis and its devices are silent in a transient, so the ring's phase noise is estimated in ``model/noise_budget.py`` from two things that ngspice can simulate: the impulse sensitivity function (ISF) of a ring node, taken from small charge kicks in a transient, and the noise of every device at bias points across the cycle, taken from ``.noise``. Every figure here is a model estimate from the schematic. None of it is a measured jitter.

Method
------

We run the oscillator (bias, band DAC, fine DAC and ring, or the oscillator parent where the project has one) at a given band and fine code, with the phases loaded by the ring bench's capacitors (16 fF on d0, 12 fF on the others). The ring's subcircuit is copied as ``ring_probe`` with its stage nodes ``a1`` to ``b4`` and ``vbn`` added to its ports, so that the bench can reach them. Nothing else in the copy changes.

Three short runs and one noise run are made at each corner:

- A planning run gives the period and the node voltages over one settled cycle.
- The kick run holds two copies of the oscillator in one deck, one kicked and one not, so both see the same time steps and the settling of the bias cancels. From the fifth cycle on, twenty kicks of 2 fC, alternating in sign, are placed on ``a1`` at seeded phases, one in each twentieth of the cycle. The delay of each kick is the change in the mean delay of the kicked ring's d0 edges against the unkicked ring, taken from edges at least 1.2 cycles after the kick and 0.05 cycle before the next one. This gives Γ(x)/q_max at twenty phases. The largest delay is about 20 ps, 0.4 % of a period. The time step is at most 1/200 of a period.
- The noise run freezes the ring at each kick's phase: all eight stage nodes are held by voltage sources at their planning-run voltages, and ``.noise`` reads the current into ``a1`` through a zero-volt source. The internal nodes of the stages and the bias nodes find their own DC solution. At each point a DC step of 0.2 µA into ``ictl`` and into ``vbn`` gives the sign of each bias node's transfer into ``a1``.
- A tuning run repeats the planning run with 1 µA into ``ictl``, as a check of the common-source path (below). The command line makes it by default, and ``run_budget`` only when asked.

The default solver is used throughout, because KLU breaks ``.noise``.

Sources and formulas
--------------------

Devices are grouped by their leaf cell and name. Stage groups (starving, input and cross-coupling devices, reset devices and buffers) act on one node each. Common groups (bias, band DAC, fine DAC, and the ring's own PMOS and NMOS bias mirrors) reach every node at once through ``ictl`` or ``vbn``.

With Γ/q_max sampled at the bias points x_k, S_k(f) the current PSD of a group into ``a1`` at x_k, and N = 8 equivalent nodes, the single-sided phase noise is:

- stage group: S_φ(f) (2πf)² = N [ mean(Γ √S_k(f))² + mean(Γ² W_k) − mean(Γ √W_k)² ], where W_k is the PSD at 100 MHz. The first term is the baseband noise, flicker included, carried by the effective Γ_dc. The other two fold the white noise down from every harmonic with the effective Γ_rms.
- common group: S_φ(f) (2πf)² = [ N mean(Γ s_k √S_k(f)) ]², where s_k is the sign of the bias node's transfer. The nodes add in amplitude and only the effective dc term is left.

L(f) is S_φ(f)/2. The 1/f³ corner comes from a fit of f² S_φ = A/f + B over 1 kHz to 100 MHz. rj is the rms phase from 10 kHz to 12.5 MHz through the loop's high-pass |1 − H(f)|², divided by 2π f0. When the model bench has measured the jitter transfer, H comes from its tones (0.1 to 6.4 MHz, complex): |1 − H|² is interpolated as a power law between them, falls as f² below the lowest tone and rises to 1 above the highest as a first-order high-pass through it. A bang-bang loop suppresses slow phase noise only to first order, so the f² extension is the honest one between 10 and 100 kHz, where a second-order model would claim f⁴ and hide most of the slow noise. Without measured tones H is a first-order loop by default, or a second-order type-II loop with a damping of 0.707, with its -3 dB point at the tracking bandwidth.

The approximations are these:

- Cyclostationary noise is taken as the stationary noise of the circuit frozen at each phase. This is quasi-static, so it ignores the charge that the stage's internal nodes store during a transition.
- The eight stage nodes are taken as equivalent, each a time-shifted copy of ``a1``. The reset devices on ``a1`` and ``b1`` and the extra load on d0 break that symmetry slightly.
- A stage device's noise reaches its node with one sign over the whole cycle.
- ``.noise`` is evaluated from 1 kHz to 100 MHz. Below 10 kHz and above 12.5 MHz it serves only the fit of the corner and the model's frequency noise.

Checks
------

- The unit tests in ``tests/test_noise_budget.py`` compare the formulas with phase random walks simulated from seeded white and slow cyclostationary noise, and check the integral, the loop's transfer, the corner fit, the kick analysis, the probe copies and the file readers, which must fail on a missing or garbled output. The numerical cases are tight enough that a factor of 2 fails them.
- Reading the same kick run from edges 1.2 cycles after each kick rather than 1.5 changed Γ by 0.6 % rms and Γ_dc by 1.3 %. From 1.0 cycle the changes were 1.5 % and 4.7 %.
- A kick run with the time step limited to 1/100 of a period saved a third of the CPU time, but its Γ differed from the 1/200 run by 28 % rms, so the finer step stays.
- On the circuits before the 14-bit fine DAC, kicks of 1 fC at tt gave the same Γ_rms within 0.5 % and the same L(1 MHz) and rj within 0.4 %, so 2 fC is small enough. Point by point the two sets of Γ differ by 8 % rms, and Γ_dc, a small difference of large numbers, by 18 %.
- The budget runs ngspice through the loop bench's ``spiceinit``, runner and parent includes, and the band search and the budget share one set-up. After that change the tt run at band 10 on the circuits before the second attempt printed the same figures to the last digit as before it (111.180 ps, L(1 MHz) of -84.18 dBc/Hz, tuning ratio 1.017).
- The tuning run checks the common-source path end to end. N·mean(Γ·t_k), with t_k the current into ``a1`` per ampere into ``ictl``, must match the frequency change that 1 µA into ``ictl`` makes. The ratio is printed as ``tuning_ratio`` and lies between 0.98 and 1.11 at the three corners (table below). Before the transfer's sign was used, taking every common source in phase with Γ gave 1.5.

Results
-------

First attempt
~~~~~~~~~~~~~

Runs: ``python3 model/noise_budget.py --corner CORNER`` on the schematic of the oscillator parent (rsil bias, 14-bit fine DAC), with the band nearest 200 MHz at mid-code fine (8192) from two short runs (band 4 at fast lands at 195 MHz) and a second-order loop of 1 MHz tracking bandwidth. CPU is that of the budget without the band search, and with the tuning run in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - f0
     - L(1 MHz)
     - 1/f³ corner
     - rj, 1 MHz
     - bias alone
     - stage devices alone
     - Tuning ratio
     - CPU
   * - tt
     - 10
     - 202.1 MHz
     - -84.8 dBc/Hz
     - 14.7 MHz
     - 105.1 ps
     - -86.9 dBc/Hz, 83 ps
     - -102.7 dBc/Hz, 58 kHz, 12.1 ps
     - 1.09
     - 486 s (535 s)
   * - slow
     - 15
     - 201.2 MHz
     - -85.2 dBc/Hz
     - 17.7 MHz
     - 100.5 ps
     - -87.1 dBc/Hz, 81 ps
     - -103.1 dBc/Hz, 44 kHz, 11.6 ps
     - 1.11
     - 448 s (499 s)
   * - fast
     - 4
     - 195.2 MHz
     - -86.1 dBc/Hz
     - 12.1 MHz
     - 94.2 ps
     - -88.5 dBc/Hz, 72 ps
     - -104.2 dBc/Hz, 66 kHz, 10.6 ps
     - 0.98
     - 535 s (590 s)

The targets are L(1 MHz) at or under -108 dBc/Hz, a corner at or under 300 kHz, and about 8 ps of rj at the slow corner against the specification's 15 ps. The ring misses them by a wide margin at every corner, and the flicker of the current references sets the result. After the bias, the largest sources at tt are the ring's PMOS bias mirror (48 ps alone), the band DAC (32 ps), the fine DAC (21 ps) and the ring's NMOS bias mirror (18 ps). Each of them exceeds the whole budget, because its flicker moves every stage's current at once and the ring's frequency follows its current one for one. The stage devices alone would meet the corner and the rj row, but not -108 dBc/Hz. Of them the starving devices lead (11.3 ps), then the cross-coupling (3.6 ps) and input devices (2.4 ps).

A wider tracking bandwidth takes out more of the flicker. At tt the whole ring gives 191 ps at 0.5 MHz, 60 ps at 2 MHz and 50 ps at 2.5 MHz.

On the circuits before the rsil bias and the 14-bit fine DAC (rppd bias, 12-bit fine DAC, band 15 at tt) the same budget gave 129.9 ps at tt, 104.8 ps at slow and 125.5 ps at fast, and the tt run repeated through ``signoff sim`` with a temporary command bench, which hands over its own kit header and netlist, printed the same figures to the last digit.

The budget does not change any circuit. It must be run again whenever the bias, the DACs or the ring change.

Second attempt
~~~~~~~~~~~~~~

For the second attempt the budget also ranks single devices by the rj each would give alone (``device_rj_ps`` in the result, the first fifteen printed). We first ran it on the circuits before the second attempt, with the mended bias start-up, at band 10 and mid-code fine at tt. The bias then gave 99.8 ps of the 111.2 ps. Inside it the PMOS diode m3 of the beta multiplier led with 70.1 ps, then m4 (45.6 ps), m1 (33.5 ps), the rsil resistor r1 (29.2 ps) and the output copy m5 (26.3 ps). The ring's PMOS diode came next with 32.8 ps and the band DAC's diode with 24.8 ps. Every one of them is a flicker source with a small gate or resistor area that moves the whole ring current.

We changed the bias and the band DAC's diode:

- The beta multiplier's transistors have four times their gate area at the same W/L (m1 and the eight m2 at 2/4 µm, m3 and m4 at 24/4 µm), and rp has four times its area at the same value.
- r1 has 16 times its area at the same value (2 µm by 3563 µm of rsil).
- The output is four copies of m3 into a band DAC diode of 84 fingers instead of 21. The diode keeps its current density, so iref, every band sink and the fine DAC's reference replica see nearly the same gate voltage as before, and the fine DAC's scale against the band current is unchanged. The bias draws about 55 µA more.

Sixteen times the gate area in the beta multiplier (4/8 and 48/8 µm) cut the noise further, but the bias then took several µs to start: at tt, 3 µs after enable, iref was still at 0.3665 V against its operating point of 0.3714 V. With four times the area nb and iref are settled to 0.01 % within 1 µs of enable at tt and at ss, 1.14 V and -40 °C (enable-step decks of our own, schematic), so four times is kept.

The steps on the way, with 16 times the gate area, at tt, band 10, fine 8192, a 1 MHz second-order loop, schematic, were these. The ring frequency falls by a few % at the same codes because the long devices set a slightly lower core current.

.. list-table::
   :header-rows: 1

   * - Circuits
     - f0
     - L(1 MHz)
     - 1/f³ corner
     - rj
     - bias
     - ring PMOS bias
     - band DAC
     - tuning ratio
     - CPU
   * - before the second attempt
     - 190.4 MHz
     - -84.2 dBc/Hz
     - 8.5 MHz
     - 111.2 ps
     - 99.8 ps
     - 32.8 ps
     - 28.2 ps
     - 1.02
     - 519 s
   * - beta multiplier 16 times the gate area, rp and r1 four times
     - 182.1 MHz
     - -88.7 dBc/Hz
     - 2.7 MHz
     - 76.6 ps
     - 56.8 ps
     - 34.3 ps
     - 29.8 ps
     - 1.03
     - 448 s
   * - and four output copies into 84 diode fingers, r1 16 times
     - 179.9 MHz
     - -91.3 dBc/Hz
     - 2.6 MHz
     - 61.5 ps
     - 40.3 ps
     - 34.5 ps
     - 19.5 ps
     - 1.03
     - 624 s

With the band nearest 200 MHz (``python3 model/noise_budget.py --corner CORNER``, the band found by its own search unless named, schematic, 1 MHz), the kept circuits and the 16-times version gave the following.

.. list-table::
   :header-rows: 1

   * - Corner and circuits
     - Band
     - f0
     - L(1 MHz)
     - 1/f³ corner
     - rj, 1 MHz
     - Largest groups
     - Tuning ratio
     - CPU
   * - tt, kept circuits
     - 13
     - 205.5 MHz
     - -85.8 dBc/Hz
     - 3.9 MHz
     - 85.8 ps
     - bias 74.5 ps, ring PMOS bias 31.9 ps, band DAC 18.2 ps
     - 1.05
     - 625 s
   * - slow, kept circuits
     - 20
     - 208.0 MHz
     - -86.3 dBc/Hz
     - 4.3 MHz
     - 83.7 ps
     - bias 74.4 ps, ring PMOS bias 28.6 ps, band DAC 16.8 ps
     - 1.04
     - 567 s
   * - tt, 16 times the gate area
     - 13
     - 202.8 MHz
     - -90.8 dBc/Hz
     - 2.7 MHz
     - 57.8 ps
     - bias 38.9 ps, ring PMOS bias 32.0 ps, band DAC 18.3 ps
     - 1.04
     - 579 s
   * - slow, 16 times the gate area
     - 20
     - 204.0 MHz
     - -91.9 dBc/Hz
     - 2.4 MHz
     - 49.6 ps
     - bias 30.7 ps, ring PMOS bias 29.0 ps, band DAC 17.2 ps
     - 1.04
     - 591 s
   * - fast, 16 times the gate area
     - 8
     - 201.8 MHz
     - -91.3 dBc/Hz
     - 2.7 MHz
     - 53.8 ps
     - bias 35.5 ps, ring PMOS bias 30.2 ps, band DAC 16.5 ps
     - 0.95
     - 603 s

In the kept circuits at tt the largest single devices are xbias.xm3 (53.7 ps), xbias.xm4 (35.0 ps), xring.xdiode (31.9 ps), xbias.xr1 (24.8 ps), xbias.xm1 (22.3 ps), xband.xdiode (12.6 ps). The fast corner was not run on the kept circuits. rj_200 stays unmet after this second attempt. The bias and the ring's PMOS mirror still give most of it. The ring's mirror can only get a larger diode if the starving devices grow with it, and a change there moves the ring's frequency range.

We also tried source degeneration of the ring's mirrors: 1 kΩ of rsil under every starving device and the matching multiples under the ring's diodes, on the 16-times bias. At tt and band 10 it gave 35.4 ps, but the tuning check fell to 0.75, so the frozen-point model no longer follows the common path, and the mirror resistors were still counted as stage sources in that run. Band 0 at fine 0 rose from 87.0 to 108.0 MHz at tt, band 31 at fine 16383 at slow fell from 286.3 to 249.5 MHz, and the supply slope at band 16 and 27 °C grew from -2.0 % and +1.1 % to -4.4 % and +3.4 % for 60 mV down and up (drift bench points, tt). We kept the ring as it was.

The guards of the kept circuits, all from schematic runs of our own:

- The frequency range at band 0, fine 0 and band 31, fine 16383, from short runs of the oscillator with the drift bench's phase capacitors (16 fF on d0, 12 fF on the others), against the circuits before the second attempt. The ring bench's phase loads give somewhat different ends, so these figures only compare the two. Every end keeps the specification's range (band 0 at or under 140 MHz, band 31 at or above 215 MHz) with margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0, before
     - Band 0, kept
     - Band 31, before
     - Band 31, kept
   * - tt
     - 87.0 MHz
     - 82.3 MHz
     - 374.1 MHz
     - 362.2 MHz
   * - slow
     - 77.1 MHz
     - 75.8 MHz
     - 286.3 MHz
     - 283.5 MHz
   * - fast
     - 111.2 MHz
     - 100.8 MHz
     - 513.0 MHz
     - 482.8 MHz

- The fine DAC's scale. iref moves from 0.3756 to 0.3724 V at tt, from 0.3589 to 0.3576 V at slow and from 0.3742 to 0.3689 V at fast (band 16, fine 8192, ring held). The band sinks and the fine DAC's reference replica share it, so the fine span stays the same share of the band current. The currents themselves fall with the core current: icopy by 3.2 % at tt, 1.1 % at slow and 5.7 % at fast.
- The drift bench at tt (``signoff sim signoff/cayfab.toml drift --corner tt``, 968 s) gives 2.44 % at band 16 against 5.70 % before, 2.55 % at band 31 against 4.68 %, and 6.06 % at band 0 against 3.85 %. Band 0 is worse, because the longer devices change the temperature slope of the core current.
- The bias settles within 1 µs of enable at tt and at ss, 1.14 V and -40 °C, and the oscillator's operating point solves without a stepping failure at the 14 corner, supply and band points of the start-up check.

Third attempt
~~~~~~~~~~~~~

The third attempt changed the bias, not the budget. Once every device was inside the kit model's width range, the beta multiplier gave way to a headroom reference (the PMOS diode's headroom across rsil and rppd), and the bias core dropped out of the ranking. In the clean-clone CI run at commit 4519ff1 the model bench's budget gave L(1 MHz) of -91.5, -91.0 and -92.2 dBc/Hz at tt, slow and fast, led at every corner by the ring's PMOS bias mirrors, with a 1/f³ corner near 2.2 MHz. rj_200 is still printed as the least rj over tracking bandwidths up to 2.5 MHz, 23.85, 25.18 and 21.96 ps, because the tracking gear slips cycles against the ring's noise and gives no bandwidth. With the fine DAC on decoded lines, the clean-clone CI run at commit affb809 gave L(1 MHz) of -91.6, -91.1 and -92.1 dBc/Hz and rj_200 of 23.99, 25.32 and 22.39 ps, with the same ranking.

The RC filter on the bias that this attempt planned was built and run through the budget with its resistor as a group of its own (commit c41f5f4, oscillator with the filter and the fine DAC with a proportional path, first-order 1 MHz loop, tuning check on). The whole ring gave 45.7, 46.1 and 45.4 ps, of which the ring's PMOS and NMOS bias 34 and 23 ps, the fine and band DACs 15 and 11 ps, the filter resistor 2.4 to 3.6 ps and the bias under 1 ps. The filter is not in circuit, because the leakage of the sinks' gates across its resistor offsets the band current (see the failure notes). The next step is a filter on the ring's own bias with the fine paths behind it, or larger mirrors.

Use from the model bench
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Returns
   * - ``run_budget(folder, header, netlist, vdd, band, fine, bandwidth=1e6, order=2)``
     - Result dict: ``f0_hz``, kick phases and ``sensitivity_rad_per_c``, ``frequency_hz``, ``groups_ssb`` and ``total_ssb`` (L(f), linear, 1/Hz), ``l_1mhz_dbc``, ``corner_hz``, ``rj_200_ps``, ``rj_by_group_ps``, ``device_rj_ps`` (the 30 largest single devices), ``dominant``, ``tuning_ratio``, ``cpu_s``
   * - ``rj_ps(result, bandwidth=None, order=2, tones=None)``
     - rj in ps for another tracking bandwidth, or through the measured tones ``[[Hz, re, im], ...]``, without simulating again
   * - ``measured_highpass(frequency, tones)``
     - |1 − H(f)|² from the measured tones, extended as above
   * - ``control_level(port, band, fine)``
     - Level of an oscillator or DAC control port at band and integral code, the proportional code at 0: band bits, the fine DAC's decoded lines from ``benches/fine_lines.py``, or the bits of a binary fine code. None for any other port
   * - ``fractional_frequency_psd(result, frequency=None)``
     - S_y(f) of the ring's fractional frequency, extended as 1/f below 1 kHz and flat above 100 MHz
   * - ``frequency_noise_samples(result, step, count, seed)``
     - Seeded series of fractional frequency deviation, one value per step, for a PWL source on the model ring's ``fnoise`` input
   * - ``save(result, path)``, ``load(path)``
     - JSON on disk. ``load`` fails on a missing or garbled file
   * - ``choose_band(folder, header, netlist, vdd, fine)``
     - The band nearest 200 MHz, from two short runs, for stand-alone use

``header`` and ``netlist`` are ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in a command bench, and the bench must list bias, dac_band, dac_fine and ring among its cells. Levels above the leaf cells (``circuits/oscillator.sp``) are included from ``circuits/`` as the loop bench does. The oscillator's controls are driven by port name, so the budget follows its port list. Every error raises ``NoiseBudgetError``, which the bench must turn into a failure. The model bench runs the budget with its tuning check and prints ``l_1mhz_dbc`` and ``tuning_ratio``. Once it measures a tracking bandwidth it integrates rj_200 through the tones of its own jitter-transfer runs and logs rj by group through them. Without a bandwidth it prints, as before, the least rj of a second-order loop over bandwidths up to 2.5 MHz, which is a lower bound. A budget took about 3.5 CPU-minutes a corner on the oscillator with the bias filter, of which the kick run took about 2.6.

Stand-alone use
---------------

``python3 model/noise_budget.py --corner tt`` writes its own kit header from the corner table of ``signoff/cayfab.limits.toml``, with the same library sections that the sign-off tool writes, and runs in ``build/noise/tt``. Without ``--band`` it picks the band nearest 200 MHz at mid-code fine first (about 2 CPU-minutes more). ``--bandwidth`` and ``--order`` set the model loop (first order at 1 MHz unless named), ``--transfer`` takes the measured jitter transfer from a model-bench run's ``model_summary.json`` in its place, and ``--charge`` sets the kick size. ``--result`` analyses a saved ``noise_budget.json`` again without simulating, for example through another loop. Inside a command bench it reads the ``SIGNOFF_`` variables instead. The result goes to ``noise_budget.json`` in the run folder, and ``python3 plots/phase_noise.py build/noise/tt/noise_budget.json`` draws the plot.
