Behavioural loop model
======================

The model is the whole loop in ngspice with the analog blocks replaced by behaviour. ``model/ring.va`` is the ring with its band DAC and both paths of its fine DAC, compiled by OpenVAF, and ``model/loop_model.py`` builds and runs the deck around it. The logic is the RTL itself, through d_cosim and Verilator, so every start-up, search, gear and lock decision in the model is the logic's own. Its figures are model estimates and are named as such.

Ring
----

The ring integrates its frequency on an internal node as a phase in cycles, with no event functions, and shapes ``clk`` from that phase. Its frequency is::

   f = f_band[band] · (1 + kfine[band] · (T(int) + P(prop) − 8192)) · D(T) / D(T_table) · (1 + kv1 · ΔV + kv2 · ΔV²) · (1 + fnoise)

T and P are the fine DAC's transfer in mean LSB, for the integral code on ``int0`` to ``int13`` and the proportional code on ``prop0`` to ``prop7``:

- T(int) = 256 s + o[s] + g[s] · Σ w[k] · bit k of int, with s = int[13:8] the segment of 256 codes, o[s] its offset, g[s] its gain and w[k] the weight of low bit k.
- P(prop) = g[s] · Σ p[k] · bit k of prop.

The gain scales the low bits and the proportional cells alike, because both reach ictl through the DAC's output mirror, whose gain follows the level of its diode along the code.

The ideal DAC has o = 0, g = 1 and w[k] = p[k] = 2^k, so that the ring runs at int + prop. D(T) = 1 + tc1 · (T − 27) + tc2 · (T − 27)², T is the voltage on ``tctl`` in °C and ΔV is the voltage on ``vdd`` less the table's supply. OpenVAF takes no array parameters, so the table is 32 parameters ``f0`` to ``f31``, 32 parameters ``k0`` to ``k31``, and the transfer is ``o0`` to ``o63``, ``w0`` to ``w7`` and ``p0`` to ``p7``. The segment's offset is blended by the levels of ``int8`` to ``int13`` as the band is by its bits. OpenVAF evaluates an analog function call nested in another's arguments wrongly, so the model blends each group of eight offsets into a variable of its own first.

Two details keep the edges exact to about 0.1 ps:

- The step is bounded to land 0.1 ps past every mid-level crossing of ``clk``, because a threshold bridge only sees a crossing at the next time point.
- A code input counts in proportion to its voltage, and the step is held to 4 ps while any code input is between its levels. The bridges set no breakpoint at the end of a ramp, and a long step across a code change put several ps into the phase.

The ring has no reset or enable pin. It runs from time 0, and the divider, which the logic holds in reset until the loop starts, sets where the loop's phase begins.

Loop deck
---------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Model
   * - Reference
     - A second instance of the ring model at 25 MHz, with its own ``fnoise`` pin for phase steps, modulation and a stop
   * - Divider
     - XSPICE flops and look-up tables with the decode of the transistor divider, reset by ``div_rst``, with clock-to-output delays from the fit
   * - Detector
     - An XSPICE flop that samples the reference at the divided edge, with the decision offset and delay from the fit
   * - Logic
     - ``cayfab_cosim`` through d_cosim, pin order from ``model/cosim_ports.py``
   * - Register port
     - A d_source that plays a schedule of writes, each set up a quarter period before its reference edge

Every XSPICE delay is set in the deck. The run records the event times of the digital nodes with ``eprint`` rather than analog traces, because the bridges' ramps have no time points inside them.

Fit at each corner
------------------

The model bench (``benches/model_bench.py``, bench ``model``) first runs the dac bench's own deck (``benches/dac.sp``, band 16, ring held) through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, without mismatch, and takes the fine DAC's transfer from it with the functions of ``benches/dac_post.py``:

- the mean LSB is the fine range over its codes, from 63 to 16320.
- the low weights w[k] and the proportional weights p[k] are the steps from code 8192 to 8192 + 2^k and from prop 0 to prop 2^k at 8192, from DC operating points.
- the offset o[s] and the gain g[s] are a least-squares fit of 256 s + o[s] + g[s] · Σ w[k] · bit k to the held codes of segment s (the codes either side of each multiple of 64), anchored so that T(8192) = 8192.

The bench logs how far the transfer lies from the held codes.

It then fits the ring with short transistor runs of the oscillator parent and its phase loads, as the loop has them:

- bands 0, 8, 16, 24 and 31 at mid-code fine. The other bands are interpolated by a monotone cubic through these five.
- fine codes 8192 and 12288 at bands 8 and 24. The fine gain is the frequency change over T(12288) − T(8192), and that of the other bands comes from a straight line through these two, because the fine DAC copies the band current.
- the band nearest 200 MHz at fixed codes at -40, 27 and 125 °C and at 1.14 and 1.26 V. The drift is a quadratic in temperature about 27 °C and a polynomial in supply about the corner's supply, taken as the same share of frequency at every band.
- the divider's clock-to-output delays, from the same runs.
- the detector's decision offset and its delay from div to early, from a run of refbuf and bbpd with six divided edges placed 20, 6 and 2 ps either side of the reference.

The runs drive every control port of the oscillator by its name, so they follow its port list: band bits, and the fine DAC's decoded lines from ``fine_lines.levels(code, 0)`` (or the bits of a binary fine code on an oscillator that takes one), the proportional code at 0. A code step moves every line that changes with one 100 ps edge.

Each run counts three periods per code after eight periods from the ring's release and six after the code step, because the fine DAC takes about six periods to settle from a step of 4096 LSB.

Run lengths and time steps come from the bands already measured, so they follow the ring when its bands move. The bands are run in the order 16, 24, 8, 0 and 31. Each run is given a low and a high frequency. It lasts long enough for its count at the low one, and its largest time step is 1/50 of a period at the high one. The ranges are:

- band 16 first, from 0.85 to 1.2 times the loop's 200 MHz target.
- band 24 from band 16 alone, between f16 and f16 · 24/16, which brackets any ring whose frequency rises with the band, is concave and is positive at band 0.
- every later band, and every drift run, from 0.85 to 1.2 times the expected frequency (the straight line through the bands measured so far, or the drift band at the corner's own temperature and supply).

A run too short for its count, or too fast for its step, is made again once from the frequency it saw.

Note that the step biases the frequency. At 50 to 60 steps a period the fit reads the bands 0.06 to 0.15 % slower than with the 50 ps step used before, except band 31, which already ran near 60 steps a period. The comparison is under run cost below.

Every run starts from its DC operating point with the ring held in reset and releases it at 1 ns. For the two runs at the other temperatures that operating point is carried from the corner's own temperature by a DC sweep of temperature in 5 °C steps, and the run starts from it as a ``.nodeset``. At the slow corner and -40 °C Newton finds no operating point on its own (gmin stepping, source stepping and the transient operating point all fail after about 6 CPU-minutes), while the sweep reaches it in 9 CPU-seconds.

A start from 0 V with the supply ramped is no substitute. After a power-up the fine DAC's cascode bias ``vbc`` starts near the supply and falls at about 0.5 mV/ns at tt and -40 °C, because one weak-inversion sink pulls it down against the gates of every cascode. The ring released 150 ns after the supply was up still ran about 23 % slow.

Runs and figures
----------------

.. list-table::
   :header-rows: 1
   :widths: 15 65 20

   * - Figure
     - Run
     - Pass
   * - ``lock_us``
     - Cold starts of a quiet ring at N of 6, 7 and 8, each from three starting phases of the ring, 30 µs each, and the gap start below. The logic keeps its shipped fine-gain table. The figure is the worst time from the reference edge of the ``ctrl.enable`` write to the last rise of ``locked``, which must be high at the end. No figure if a start does not lock. The nine starts with the ring's noise from the noise budget, each with a seed of its own (20 to 28), give ``noisy_lock_misses``
     - at most 20 µs
   * - ``track_bw_mhz``
     - Tracking gear at the lock codes from the preset path, with the ring's noise from the noise budget and a 2 ps peak sinusoidal reference modulation at 0.1 to 6.4 MHz. Each tone is run twice with the same seeded noise, with and without the modulation, and the gain is the lock-in of the difference of the divided edges against the reference's modulation. The figure is the −3 dB point, interpolated in log frequency. No figure if the loop slips a cycle or leaves the tracking gear in any run
     - at most 2.5 MHz
   * - ``rj_200_ps``
     - The noise budget's rj of the 200 MHz output, 10 kHz to 12.5 MHz, through a second-order loop of the measured tracking bandwidth. While no bandwidth is measured, the bench takes the least rj over bandwidths from 10 kHz to the specification's 2.5 MHz and prints it only when even that is over the limit, since it then bounds the row from below
     - at most 15 ps
   * - ``temp_ramp_failures``
     - Cold start at one temperature extreme, then a ramp to the other over 40 µs and 20 µs held, both ways
     - 0
   * - ``supply_step_failures``
     - Cold start at 1.20 V, a step to 1.14 V in 10 ns and 30 µs held, then the same from 1.14 V to 1.26 V
     - 0

The gap start is one more quiet cold start at N = 8 with every band scaled by one factor, so that 200 MHz lies halfway across the step of a middle boundary (a multiple of 256 but not of 2048) in the band that ``lock_codes`` picks. The logic's band search picks its own band, and a window counts the ring only to within one cycle, so the search surely ends in a band only when that band counts fewer than 8 N cycles at mid code and the band above it at least 8 N + 1, whatever the ring's phase. The bench takes the boundary nearest the lock code among those that meet this, which are all above 8192, and the nearest one if none does. A start that still ends in another band is made once more with the gap placed in that band. The bench logs the band, the boundary and its step, the scale, whether the search is sure and the result.

A ramp or a step fails if, after the first lock, the integral code reaches 0 or 16383, the outputs are switched off (``comb_rst``), the band changes, or ``locked`` is low at the end. Each run also logs the fine code that the fitted table needs at the far end of the ramp or after the step, in the band it locked in, which tells a lack of reach from a loop that has not followed.

The specification gives the temperature range and the architecture has the drift taken up by fine alone in service, but neither states a rate. The ramps are far faster than any die can change temperature (4.1 K/µs), and faster than the tracking gear can follow, so the loop may slip and pull back in during them. What they show is that fine reaches the drift from either end without a new search, and that the loop finds its way back to lock. A ramp that the tracking gear's integrator (Ki of 3/64 LSB a cycle) could follow even with every decision of one sign would take at least 2 ms at tt and 7 ms at fast, about 400 and 2500 CPU-seconds of model time a ramp.

In the tracking bandwidth's runs the bench logs, for each tone that fails, how far the phase error moved in a reference cycle, averaged over 1 µs, without the tone. The tracking gear's proportional path swings by Kp/2 either side of the ring's code, so it can move the divided edge by about Kp/2 times 0.7 ps a cycle. A larger drift means that the ring's own noise outruns it.

The bench prints every figure as ``name = number`` beside the CPU time of its part, and exits non-zero when a simulation fails. Without ``model/noise_budget.py`` it uses a stated placeholder spectrum (-108 dBc/Hz at 1 MHz, 1/f³ corner at 300 kHz) and prints no tracking-bandwidth or jitter figure from it.

Run cost
--------

The bench runs one ngspice job at a time. We compared it at tt on the schematic before and after the fit's run lengths and steps were set from the measured bands, and the cold starts got the ring's noise (``signoff sim signoff/cayfab.toml model --corner tt``, CPU in seconds):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - d2a7816
     - 7aae38d
   * - Fit, ring runs
     - 295
     - 239
   * - Fit, time points of the ring runs
     - 15,723
     - 9,936
   * - Fit, detector
     - 3
     - 2
   * - Noise budget (kick run)
     - 185 (158)
     - 178 (151)
   * - Cold starts
     - 20
     - 26
   * - Jitter transfer
     - 39
     - 31
   * - Temperature ramps
     - 15
     - 14
   * - Supply steps
     - 10
     - 9
   * - Whole bench, user and system
     - 576
     - 507

The machine ran other jobs at a load of about 5 on 8 cores. The same band 8 deck took 38 and 51 CPU-seconds in two runs, so the time points are the firmer measure of the fit. The kick run of the noise budget is now the largest single run.

The printed figures of the two runs:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Figure
     - d2a7816
     - 7aae38d
     - A tenth of the margin
   * - ``lock_us``
     - 19.68, without ring noise
     - none, no start locks with ring noise (see the design failures)
     - 0.032
   * - ``track_bw_mhz``
     - none
     - none
     -
   * - ``rj_200_ps``
     - 38.51
     - 38.31
     - 2.35
   * - ``temp_ramp_failures``
     - 0
     - 0
     - 0
   * - ``supply_step_failures``
     - 0
     - 0
     - 0

At 7aae38d the bench also ran at slow and fast, one after the other on the same shared machine. It took 7.3 and 11.8 CPU-minutes (fit 191 and 285 s, noise budget 165 and 233 s), printed ``rj_200_ps`` of 36.18 and 34.22, no ramp or step failures and no ``lock_us``. At fast band 16 ran at 293 MHz, above the first run's range, so that run was made twice.

The fit moved by the step bias alone. Bands 0, 8, 16, 24 and 31 gave 101.388, 166.625, 227.837, 283.946 and 329.388 MHz before and 101.292, 166.407, 227.507, 283.781 and 329.437 MHz after, the fine gain 17.41 and 13.27 ppm/LSB before and 17.40 and 13.24 after, and the detector the same -5.3 and -1.1 ps. The lock code of the noise budget moved from fine 8869 to 8961 in band 12.

Results
-------

The model bench ran on the schematic at each corner with ``signoff sim signoff/cayfab.toml model --corner CORNER -j 1``, at commit fbf6adf for tt and fast and at commit 294ef10 for slow, which differs only in how the transfer runs log their phase drift. The oscillator is that of main at those commits (14-bit fine DAC, rsil bias).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 39

   * - Figure
     - tt
     - slow
     - fast
     - Note
   * - ``lock_us``
     - 19.12
     - 18.24
     - 18.00
     - Worst of nine cold starts, every one locked (16.00 µs at best). Met at every corner
   * - ``track_bw_mhz``
     - none
     - none
     - none
     - The tracking gear does not hold against the ring's own noise at 0.1 to 1.6 MHz, see below
   * - ``rj_200_ps``
     - 58.04
     - 61.91
     - 47.19
     - Least rj over tracking bandwidths up to 2.5 MHz, a model estimate and a lower bound. Missed
   * - ``temp_ramp_failures``
     - 1
     - 2
     - 2
     - Missed, see below
   * - ``supply_step_failures``
     - 0
     - 0
     - 1
     - Missed at fast, see below
   * - CPU (s)
     - 1746
     - 1678
     - 1760
     - Fit 784 to 941, noise budget 537 to 636, cold starts 65 to 95, transfer 71 to 112, ramps 48 to 71, steps 34 to 62

The fit gave these ring figures (band 8 at tt and fast and band 16 at slow for the drift, fine at 8192):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Fit
     - tt
     - slow
     - fast
   * - Bands 0, 8, 16, 24, 31 (MHz)
     - 106.8, 174.2, 237.0, 294.3, 340.7
     - 92.6, 143.2, 189.0, 230.5, 263.7
     - 138.2, 228.8, 315.9, 396.4, 462.1
   * - Fine gain at bands 8 and 24 (ppm/LSB)
     - 17.03, 13.04
     - 14.74, 11.53
     - 18.88, 14.58
   * - Drift band (MHz at -40, 27, 125 °C)
     - 176.9, 174.2, 173.3
     - 183.1, 180.9, 189.0
     - 228.8, 214.5, 198.5
   * - Drift band (MHz at 1.14, 1.20, 1.26 V)
     - 172.3, 174.2, 173.9
     - 189.0, none, 194.8
     - 227.1, none, 228.8
   * - Detector, early up to and late from (ps)
     - -5.3, -1.1
     - -5.8, -1.8
     - -1.9, 2.3
   * - Ring noise L(1 MHz) (dBc/Hz)
     - -83.7
     - -83.0
     - -85.6

Tracking bandwidth
~~~~~~~~~~~~~~~~~~

With the ring's noise injected and no tone, the phase error moved by 21 to 81 ps a reference cycle, averaged over 1 µs, before its first slip, at every corner. The tracking gear's Kp of 3 LSB moves the divided edge by about 2 ps a cycle. So the loop left a ±1 ns window within 3 to 9 µs at every tone from 0.1 to 1.6 MHz, and at 3.2 and 6.4 MHz it held 260 to 410 ps rms. A tone that the gear could follow is at most 8 ps peak at 1 MHz and 80 ps at 0.1 MHz, far below that wander, so no modulation depth gives a measurement and the bench prints no bandwidth. The row needs a ring some 20 to 30 dB quieter, or a tracking gear that slews 10 to 40 times faster.

Temperature ramps and supply steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 58

   * - Run
     - Corner
     - Fine needed
     - Result
   * - -40 to 125 °C
     - tt
     - 9037
     - Held lock
   * - 125 to -40 °C
     - tt
     - 7762
     - Middle gear slipping cycles at the end, fine near 8750
   * - -40 to 125 °C
     - slow
     - 6232
     - Middle gear at the end, not locked
   * - 125 to -40 °C
     - slow
     - 10823
     - Acquisition gear at the end, not locked
   * - -40 to 125 °C
     - fast
     - 17380
     - Beyond the code, so it must rail. Acquisition gear at the end
   * - 125 to -40 °C
     - fast
     - 1525
     - Acquisition gear slipping cycles at the end
   * - 1.20 to 1.14 V
     - tt, slow
     - 9397, 10404
     - Relocked after 10.9 and 15.7 µs
   * - 1.14 to 1.26 V
     - tt, slow
     - 8827, 5948
     - Relocked after 11.8 and 27.3 µs
   * - 1.20 to 1.14 V
     - fast
     - 9804
     - Phase held in the middle gear at about 12 ps rms, never shifted down, not locked
   * - 1.14 to 1.26 V
     - fast
     - 9426
     - Relocked after 10.7 µs

Only the ramp from -40 °C to 125 °C at fast lacks the reach, because the ring at fixed codes slows by 13.3 % over the range there. Every other failure is the loop's. A gear that loses phase before lock is declared has no way out, since the 128-decision rule, the slip check and the count check act only in lock, and the middle gear's own limit cycle can keep the integrator's range at the tracking gear's Kp, which blocks the last gear shift. In the clean-clone CI run the ramp from -40 °C to 125 °C at tt ended unlocked with a fit within 2 kHz of this one, so that pass is marginal.

The bench has not been run at the crossing corners.

Planted fault
-------------

``tests/faults/fine_reference_wide.patch`` makes the fine DAC's reference diode four times too wide. On a patched clone at tt (schematic, commit e070d1c) the fine gain fell to 7.0 and 5.1 ppm per LSB at bands 8 and 24, four of the nine cold starts did not lock within 30 µs, so no ``lock_us`` was printed, and the bench gave ``supply_step_failures`` of 2 and ``temp_ramp_failures`` of 1. Its ``[[fault]]`` entry is aimed at ``supply_step``. Because a fault reruns its row at every corner, it costs a whole model bench at each corner. In the clean-clone CI run at commit 73962e3 the patched clone gave 2 supply-step failures at slow, against none on the clean design at every corner, and printed no ``lock_us`` there.
