Design review
=============

The plan was reviewed before design work by readers who had no part in it and who were given only the requirements and the plan. They worked cases by hand and with small numerical models and ran no circuit simulation. Each finding below has its failing case, its severity, the fix now in the design and the test or run that covers it. Where that test belongs to a later stage of the project, the table says so, and the row stays on the pending list until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With T_a = T/4 the interpolating nodes never reach a rail. The charge in and out of a node balances only on average, so each ramp starts from a level set by history, and a 1 % current imbalance moves a DTA23 edge by up to two steps.
     - serious
     - Each DTA cell clamps its node to the rail once its output has switched and both inputs agree. T_a is sized near 0.2·T.
     - The phases bench prints each node's distance from its rail at every input edge. The phase_spacing row over corners and mismatch comes with the ring and the extracted interpolator block (later stage, pending).
   * - 2
     - An edge moves three steps per unit error in C·V_th/I, so the spacing row allows about 0.19 % per cell. Length mismatch alone gives 0.77 % at L = 0.26 µm, and a minimum-size output inverter has about 6 mV of trip mismatch, 4 % of a step.
     - serious
     - Matched sources and starving devices are repeated instances or long, output inverters have at least 12 µm² NMOS and 4 µm² PMOS gate area, and the large mirrors sit in dta_bias with their own decoupling.
     - phase_spacing with 6 mismatch samples at every corner (later stage, pending).
   * - 3
     - 16 bands 11 % apart with a 14 % fine span overlap by only 21 %, and an 8-cycle count at N = 6 is coarser than the overlap.
     - serious
     - 32 bands about 5.5 % of band 0 apart.
     - band_overlap, ring_low and ring_high on the ring bench at every corner. Cold start at N of 6, 7 and 8 comes with the model bench (later stage).
   * - 4
     - R wraps on a ring edge and Q follows one or two flop delays later, so a reference edge in that gap reads N·Q + R low by N. A one-bit-per-clock state sequence cannot have odd length, so ÷7 cannot have one.
     - serious
     - The divider state is plain binary and div rises on the clock edge that returns the state to 0. {Q, R} is captured on one ring edge after the window end is synchronised into the ring domain, and returns by handshake.
     - The divider check deck (div_errors). The capture and its logic-bench case come with the searches (later stage, pending).
   * - 5
     - A select synchroniser clocked by P1 loads P1 by about 50 fF and delays it by about 125 ps, and the select path is too slow for the 417 ps from P1 to P2.
     - serious
     - Every phase input carries the same load (four term gates and a delay inverter, or mim dummies of the same charge). The synchroniser captures at P7, far from the select path, and the select latches open on P1 through one NAND, so the selects settle between the end of the P0 pulse and P2.
     - The combiner bench (runts and wrong ratios over nine rounds of changes on every output). The ratio_switch row on ring, interpolators and combiner comes later (pending).
   * - 6
     - An n_sel write moves the target beyond the fine span and the decisions still split evenly, so lock is kept. A stopped reference freezes the lock flag.
     - serious
     - A rail, a failed count or an n_sel write switches the outputs off and reruns both searches. Lock also needs a 64-cycle count. ref_lost comes from a watchdog on the divided clock.
     - Logic-bench cases (later stage, pending).
   * - 7
     - A binary fine search and the acquisition from an arbitrary divider phase take 5.7 to 10 µs and more, and shifting to tracking at first lock lost lock in every modelled start.
     - serious
     - Proportional fine search over 16, 32 and 64 cycles, divider restart on a reference edge with the integrator preloaded, a middle gear, and gear shifts only after the integrator has settled.
     - lock_time on the model at every corner (later stage, pending).
   * - 8
     - With flicker from the starving devices, the DAC mirrors and the bias the random jitter reaches 15.6 ps, over the row.
     - serious
     - Budget from the ring's .noise at the slow corner with every current-setting device's flicker. Targets are -108 dBc/Hz at 1 MHz and a 1/f³ corner at or under 300 kHz.
     - rj_200 on the model with a plot of phase noise by source (later stage, pending).
   * - 9
     - The whole loop is about 1,800 devices and a 4.4 µs run takes 55 to 78 minutes a corner, and the allowed split keeps no transistor settling figure.
     - serious
     - The 50 ns CPU time is measured first, the loop bench splits as allowed, and a 200 ps step on the transistor loop core serves settle_agreement.
     - The loop bench's recorded CPU time (README). settle_agreement on the loop core comes later (pending).
   * - 10
     - A bang-bang loop's bandwidth follows the jitter at its detector, so the measured bandwidth depends on the test amplitude.
     - moderate
     - Measure on the model with the ring's phase noise injected from .noise and a 2 ps peak test modulation.
     - track_bandwidth on the model (later stage, pending).
   * - 11
     - Fine updated on the rising reference edge switches the DAC while the detector resolves, and a binary 12-bit DAC is not monotonic at the kit's mismatch.
     - moderate
     - The PI filter registers on the falling reference edge, dac_fine has thermometer upper bits, and the sum with Kp saturates without wrapping.
     - The RTL unit test (falling-edge update, saturation), the loop bench's correction-sign check, and dj_600.
   * - 12
     - The integrator's dither adds to the proportional limit cycle, so the limit cycle is 11 to 14 ps rather than 8 ps.
     - moderate
     - The budget carries 11 ps. The stretch needs Kp of 1 or a finer LSB.
     - dj_600 and dj_600_stretch on the loop bench.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised five more cases. Nothing was simulated for them. Each is kept below with what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Status
     - Rule or fix
     - Covered by
   * - S1
     - The band is fixed after start-up and the fine span left on one side can be as small as 1.5 %. Locking at -40 °C and warming to 125 °C drifts the self-biased current past it, the integrator rails, and the logic switches the outputs off and searches again in service.
     - not built yet
     - The fine span must cover one band step plus the drift at a fixed band over the whole temperature and supply range, by compensating the bias or widening the span. The first-cut ring's span at band 31 is 11 % at typical and 6 % at the slow corner, against a 5.6 % band step, so the rule does not hold yet.
     - A row that locks at each temperature extreme and tracks to the other (pending).
   * - S2
     - After the 16-cycle correction a ring 0.35 % fast can read as 0.39 % in the 64-cycle window, outside the 0.3 % threshold, so cal_fail is set on a healthy ring in about one start in twelve.
     - not built yet
     - The fine search corrects from the 64-cycle result too, and sets cal_fail only when that error exceeds four counts. Lock qualification keeps the 0.3 % threshold.
     - A logic-bench sweep of starting phase and frequency (pending, with the searches).
   * - S3
     - A 200 ps step in the tracking gear gives 50 to 70 decisions of one sign. A loss-of-lock rule of 32 such decisions drops to the acquisition gear while the outputs run, and the settling row would then measure that gear.
     - not built yet
     - Loss of lock needs 128 decisions of one sign. The settling bench runs with locked set and fails if the gear changes before the phase has settled.
     - settle_agreement and a logic-bench case (pending, with the lock detector).
   * - S4
     - If div rises one ring edge after the state returns to 0, a capture on that edge reads N·Q + R low by N, which the band search takes as a ring 12.5 % slow.
     - fixed
     - div rises on the clock edge that returns the state to 0, in the transistor divider and in the model's divider. The capture logic comes with the searches.
     - The divider check deck counts divided periods at N of 6, 7 and 8. The check that N·Q + R advances by one at every ring edge comes with the capture logic (pending).
   * - S5
     - The phase_spacing row can pass on schematic interpolators although it must be read from extracted ones. A 2 % difference in one ramp node's capacitance moves an edge by about 20 ps, 4.8 % of a step.
     - not built yet
     - Once the interpolator block is drawn, the phases and loop benches use four instances of the netlist extracted in the same CI run and fail when it is missing. phase_spacing stays pending until then.
     - phase_spacing (pending).

Review of the first closed loop
-------------------------------

The first closed loop was read block by block and its runs repeated from a clean clone at tt, slow and fast, with a few short extra simulations at typical. Each finding below has its failing case, the fix now in the design and the run or test that covers it. Where the fix is not complete, the row says so and the pending list carries the figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At band 16, mid fine code, typical process and 1.2 V the ring ran at 142.9 MHz at -40 °C and 302.5 MHz at 125 °C, because the rppd beta multiplier's current follows the mobility. A loop locked cold would rail after about 15 °C of warming.
     - serious
     - The beta multiplier uses rsil with an rhigh branch across its diode, so the bias current falls by about a fifth from -40 to 125 °C. The residual drift from 27 °C is 2.4 to 6.1 % at typical, but from one end of the range to the other it reaches 24.4 % at band 0 of the slow corner and 27.4 % in the worst of ten mismatch samples there (drift bench at commit a317d12, schematic), because the ring's own rise with temperature at a fixed current depends on the process (open, see the failure notes).
     - The drift bench (drift_pct at every corner, six mismatch samples run while designing), the reach_margin row of the ring bench, and the temp_ramp row of the model bench.
   * - R2
     - dj_600 was mostly start-up and code-change glitch: the ring and interpolator bias were still settling in the window, and each fine step of 4 LSB shortened one ring period by up to 14 ps.
     - serious
     - The bias and DACs now run from the start with the ring held, the fine DAC was rebuilt as a 14-bit interpolating DAC with steering switches, and the loop bench prints the TIE split, the lock-code miss and the settling times. The fix is not complete: the preset path loads band and fine after the ring's release, and the DAC's references still settle over about 100 ns, so the transistor run has not locked since (pending).
     - dj_600 with dj_trend, dj_steps and dj_pattern on the loop bench; step_settle and glitch on the ring bench.
   * - R3
     - Covering drift, band steps and a band-search count needs about ±10 % of fine reach, which a 12-bit code can only give with an LSB of about 8e-5.
     - serious
     - The fine code is 14 bits, the DAC is segmented 4 + 4 + 6, and the fine search takes the fine gain from the count's response to each correction.
     - reach_margin and lsb on the ring bench at every corner, dac_monotonic on the dac bench with six mismatch samples.
   * - R4
     - A 1.6 % frequency step in lock slips cycles in runs of about 32 decisions of each sign, which the 128-decision rule never sees.
     - serious
     - The {Q, R} capture keeps running in lock, and a divider phase that moves by two ring cycles or more at a reference edge is a slip that clears locked and adds the counted error to the integrator.
     - The logic bench's frequency-step case (locked cleared within ten reference cycles, then relock) and the supply_step row of the model bench.
   * - R5
     - The controls need more than 32 bits, and the ngspice 45 shim aliases bit 32 onto bit 0.
     - serious
     - One input vector and three output vectors of at most 32 bits, checked at elaboration, with the decks' pin order read from vlnggen's headers.
     - The unit test that walks every output bit through d_cosim and compares it with Icarus by name.
   * - R6
     - The CI's CPU passes the plan's budget once the model, the step on the loop core and the faults are added.
     - serious
     - Every run prints its CPU time and .ci/run prints the sum and its wall time. The combiner has not been made leaner yet.
     - The CPU figures of every CI run and the README's CPU table.
   * - R7
     - The ring bench loaded its phases with capacitors, and the phases and ratio decks drove their blocks from sources.
     - moderate
     - The ring bench loads each phase through the phase_loads subcircuit (interpolator blocks and divider), which the loop bench uses too. The phases and ratio benches on the ring come with the drawn interpolator block.
     - ring_low, ring_high and band_overlap on the ring bench. phase_spacing and ratio_switch stay pending.
   * - R8
     - The ratio deck covered six of the twenty ordered changes of one output.
     - moderate
     - Not built yet. The logic now drives req after a ratio write, and the ratio bench on the ring comes with the drawn interpolator block.
     - ratio_switch (pending).

Review of the calibrated loop
-----------------------------

The calibrated loop (complete logic, model bench at three corners, temperature-compensated bias, 14-bit fine DAC, second combiner) was read and partly rerun. Findings C1 to C12 are the review's, P1 to P5 come from a reading of the plan as changed by them. No requirement was eased. The status column says what holds at the commit of the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - C1
     - 72 devices in the ring, the fine DAC and the bias were wider than 10 µm in one finger, where the kit's PSP model stops following width (a PMOS at L = 0.5 µm gave 110 µA at 16 µm and 94 µA at 24 µm in one finger, 174 µA at 24 µm in three). Split into fingers of at most 10 µm, the oscillator at band 13 and fine 8192 ran at 350 MHz instead of 205 MHz.
     - fixed
     - Every MOSFET has a W/ng of 0.15 to 10 µm. The band sinks use the diode's own finger on a 22-finger base, and the ring's diode is 11.5 µm. Because the in-range ring at a fixed current slows by 5 to 11 % for 60 mV of supply, the beta multiplier gave way to a headroom reference across rsil and rppd, whose current rises with supply and is nearly flat over temperature.
     - ``tests/test_device_range.py`` reads every circuit and fails on a device outside the range or a line it cannot read. ring_low, ring_high, band_overlap and lsb on the ring bench, and temp_ramp, supply_step and lock_time on the model bench, at every corner.
   * - C2
     - lock_tt, lock, spur_200 and power were met by the first closed loop and then stood on the pending list, because the loop bench skipped its ten-cycle transistor run above 1,100 transistors.
     - fixed
     - The loop bench never skips its transistor run for its transistor count or cost. Its reference edges are aimed from the detector's decision point, measured on the loop's own divided edge, and the loop locks at every corner.
     - lock_tt, lock, spur_200 and power on the loop bench at every corner.
   * - C3
     - The ten-cycle run cost 3,916 CPU-s at tt and over 4,800 at fast, 186 ns of it holding the ring for the bias state, with trtol forced to 1 by the XSPICE devices.
     - fixed
     - The DACs take the preset codes until the fine load and the bias state runs on 1 ns reference edges. xtrtol was compared at tt and is not used (see the failure notes). The fit's band-end runs stop at the fourth ring edge, and the fit takes two code runs unless a third is needed. The ten-cycle run took 20.4, 15.0 and 24.6 CPU-minutes at tt, slow and fast and the whole bench 33.9, 25.6 and 40.8, within their 30 and 45.
     - The CPU of each run printed by the loop bench, and the README's CPU table.
   * - C4
     - The fit's code runs and the alignment run put an ideal current sink in place of the combiner and 15 fF capacitors on the phases, and at slow the ten-cycle run started 14.9 LSB off the loop's own lock code.
     - fixed
     - The combiner and the interpolator blocks themselves load every fit and alignment run.
     - lock_code_miss_lsb printed by the loop bench at every corner, and its sign test.
   * - C5
     - A two-LSB step across the fine DAC's top boundary moved the ring phase by about 80 ps, because its switch trees move about 40 nodes between route-dependent levels and the proportional and integral codes share one DAC.
     - partly fixed
     - The fine DAC takes 76 decoded lines that the logic registers beside its integral and proportional codes. Eight top elements are steered at their drains into three common gates, eight middle parts divide the element at the top code, an 8-bit splitter divides the part at the middle code, and eight binary proportional cells of 1 to 128 LSB are steered between the output and dump diodes, which reach ictl through a 37:1 mirror. A two-LSB step puts 0.008 to 0.057 fC on ictl, and the step across 8192 gives 0.52 to 1.39 ps. It has 218 transistors, not about 100, and its boundaries are under P6. The two-LSB proportional step gives no figure, because its settling lies under the step runs' edge scatter. This was the third attempt at step_settle and glitch.
     - step_settle and glitch on the ring bench (pending), with every step's own figures, and dac_monotonic on the dac bench.
   * - C6
     - The second combiner ran x2 and x3 at half their ratio in 15 of 36 rounds at fast, left runts at slow and gave 16.8 ps of clk_out3 TIE on ideal phases.
     - fixed
     - A static combiner. Each term is a phase and the complement of the next, so it lasts 30° at every corner, the sequence gates and the select mux are complementary, the toggle is a static master-slave flop, and the select latches open in the P1-and-not-P2 window.
     - combiner_runts, combiner_wrong_ratio and combiner_tie on the combiner bench at every corner, on phases from four interpolator blocks.
   * - C7
     - The ring's L(1 MHz) near -86 dBc/Hz comes mostly from the bias core's channel noise, which its own loop raises.
     - partly fixed
     - The headroom bias of C1 took the bias core out of the ring's noise (L(1 MHz) near -91.5 dBc/Hz, led by the ring's PMOS bias mirrors). An RC filter of 2.4 MΩ and 80 pF with a bypass switch was built, but is not in circuit, because the sinks' gate leakage across its resistor offsets the band current by 0.1 to 0.7 % after the bypass opens.
     - rj_200, track_bandwidth and lock_noise on the model bench (pending).
   * - C8
     - reach_margin applied band 0's drift at slow to every band, although band 0 never holds a lock point there, while a real case at slow, N = 6 and 125 °C ends past the rail at -40 °C.
     - open
     - Planned: the margin computed at the bands that the search picks at each corner, N and start temperature.
     - reach_margin (pending).
   * - C9
     - The worst cold start was 19.68 µs, because the acquisition and middle gears took 3 to 3.7 times their 32-cycle windows, and the model bench used the wrapper's default fine gain and a quiet ring.
     - partly fixed
     - A gear shifts on a window between two changes of the decisions to early, 24 to 31 cycles apart, with the integrator loaded with the mean of fine over it. FINE_GAIN is a table generated from the ring's tt tuning file. The model bench also runs every cold start with the ring's own seeded noise, and none of them locks yet. The 15 µs aim is not reached.
     - lock_time at every corner, lock_noise (pending), and the RTL testbench's gain cases, which check lock within 20 µs.
   * - C10
     - A lock window that ended on the cycle of a failing count declared lock, and the raw early bit fed 36 filter flops.
     - fixed
     - Lock needs no failing count in the same cycle. One flop samples early, and the filter's results for both decisions are registered beside it.
     - The RTL testbench case that ends the window on a failing count, and ``tests/rtl/early_fanout.py``, which fails unless early feeds exactly one flop.
   * - C11
     - rj_200 was printed as a bound at 2.5 MHz, left out the output path and had its tuning check off.
     - open
     - Planned: rj_200 at the measured tracking bandwidth with the output path's noise.
     - rj_200 (pending).
   * - C12
     - Records cited commits outside the repository, the pending list lacked rows, and ``.ci/run`` did not install its tools.
     - fixed
     - The pending list holds every row, cell and fault not met or not built, ``.ci/run`` installs its packages into a virtual environment and fails without PDK_ROOT, and every script needs PDK_ROOT. The clean-clone CI took 52.3 minutes of wall time, led by the loop bench at fast.
     - The pending list and this table.
   * - P1
     - A proportional path that only adds current moves its mean by half of Kp's change at every gear shift.
     - fixed
     - The logic carries half of each Kp change into the integrator at a shift and preloads it with the search's code less half the acquisition Kp.
     - The RTL testbench fails on a run of more than 8 decisions of one sign in the first 32 after any shift.
   * - P2
     - The fine span at the smallest LSB must cover a band step, two band-window counts, the supply steps, two acquisition Kp and the drift.
     - open
     - Bands re-centred with C1: the LSB spans 21.7 to 27.4 ppm over every band and corner, 1.26 times, but the band steps are still 6.2 to 6.8 % at band 0 and 2.0 to 2.2 % at band 30, and the fine span does not yet cover the drift.
     - lsb and reach_margin on the ring bench.
   * - P3
     - A sigma-delta on integer bits of the code adds 20 to 27 ps of limit cycle.
     - does not apply
     - No sigma-delta is used.
     - dj_600 on the loop bench.
   * - P4
     - The bias filter's own resistor noise lands where the loop suppresses it little.
     - open
     - The filter of C7 was sized for its resistor's own noise at 2.4 to 3.6 ps of rj through a 1 MHz loop, and is not in circuit.
     - rj_200 (pending).
   * - P5
     - The 200 ps step on the loop core for settle_agreement would take 55 to 72 CPU-minutes.
     - open
     - Not built.
     - settle_agreement (pending).
   * - P6
     - Fine DAC boundaries stepped up to 36 LSB, and a 200 MHz target inside such a gap never locked on a model carrying the measured transfer.
     - fixed at tt
     - Cascoded elements and saturated part routers.
     - dac_boundary_step, dac_prop_scale, gap start.
