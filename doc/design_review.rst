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
