Design failures
===============

Each note gives what failed, its cause and the fix. They are kept in the order they were met.

Logic and model
---------------

d_cosim output vector aliases above bit 31
   The ngspice 45 d_cosim shim shifts a 32-bit integer to reach each bit, so bits 32 and up read back bits 0 and up. A 36-bit test showed bits 35 to 32 copying bits 3 to 0. Fix: the wrapper's vectors are kept at 32 bits, and req, gear and locked stay out of the output vector for now.

vlnggen names its library after the last ``.v`` argument
   With only ``.sv`` sources it wrote a hidden ``.so`` and the build could not find it. Fix: the build links the wrapper into the build folder as ``cayfab_cosim.v``.

Phase error moved in steps of one time step in the behavioural loop
   adc_bridge only sees a crossing at the next time point, so the divided clock's edge moved by up to a time step. Fix: the Verilog-A ring bounds its step to land 0.1 ps past every mid-level crossing.

Reference edges jittered by 8.6 ps in the behavioural loop
   A pulse source with 2 ps edges was sampled coarsely by the threshold bridge. Fix: the model's reference is a second instance of the ring model at 25 MHz, whose step bound places every edge.

Behavioural loop started tens of ns off the requested phase
   Until the logic's codes arrive the ring runs at band 0 and then at the reset codes, which was not accounted for. Fix: the start phase of the ring and the divider's start state are computed from that history.

Planted fine-reference fault nearly escapes the supply steps
   The planted fault that makes the fine DAC's reference four times too wide was caught by the supply-step row, which failed twice at slow with the logic of commit 73962e3. Once the count check and the 128-decision rule acted in every gear, the same patch on a copy gave 0 supply-step failures at slow, because the loop relocked 26 to 27 µs after each step (model bench at slow on commit 82ec32e with the patch applied, schematic). The same run gave no lock_time figure, because four of the nine cold starts did not lock within 30 µs, and two failed temperature ramps. The clean-clone CI run at commit 82ec32e, which still aimed the fault at supply_step, caught it only through one step at fast that ended in cal_fail, while under the patch lock_time gave no figure at all three corners. Fix: the fault is aimed at lock_time, and its header no longer claims a supply-step failure.

Interpolators
-------------

Interpolating nodes far from the rails
   The node capacitance was about 300 fF rather than 240 fF and the ring's copy current was too low, so the ramps were slow. Fix: more current and the switches moved.

Ripple of about 50 mV on vbp and vbn
   Long current sources switched at their rail side drop and re-form their channel charge every cycle, and the two kicks do not cancel. More decoupling cannot help because the kick is a fixed share of the same gate capacitance. Fix: the sources are steered rather than switched.

Dips of up to -0.35 V on the interpolating node
   Re-forming the channel of a switched long source drew charge from the node. Fix: steering, as above.

Idle sinks stole charge from the node during the timed ramp
   Fix: the sink switches were moved to the node side.

DTA13 lead branch crossed the trip point before the lag phase arrived
   T_a was too short at the first bias. Fix: less current through the dta_bias leg, which set T_a near 1.1 ns at 200 MHz.

Spacing error of 16 to 20 % between cell types (first cut)
   PMOS steering switches that feed a node near 0 V need their source node above threshold, and the dump diode makes the steered nodes share charge into the interpolating node when they switch. The pass-through cell switches both branches at 0 V and the interpolating cells do not, so a 50 to 70 ps offset is built into that topology. Fix: each branch now steers between the node and vss through an equal pair of PMOS switches whose gates both sit at vss when on, so the tap stays one V_gs above vss in either state and switching moves no charge into the node. The phases deck (schematic, phases from sources, no mismatch) went from 16.3 % to 1.4 % at tt and 200 MHz.

Clamp too slow to reset the node
   A sink limited by vbn could not pull about 300 fF down within the quarter period between lag rising and lead falling, so ramps started near 0.36 V. Fix: a hard pull-down.

Steering sources close to triode
   1 µm by 0.2 µm switches put the taps at 0.8 V and vbp rippled by about 10 mV. Fix: 2 µm by 0.13 µm switches for each source unit.

Pass-through cell 18 ps late
   The node between a series lead and lag pull-down shared charge into the interpolating node only in the pass-through cell, where both inputs fall together. Fix: a single clamp device gated by lead.

T_a too short at 150 MHz
   The DTA13 node reached the trip point before lag fell. Fix: a lower unit current through the vbp leg.

Oscillator
----------

Ring sluggish at low current
   Cross-coupling inverters on the starved rails were limited by the same current and fought the main inverters evenly. Fix: cross-coupling cut to about 4 % of the main width at L = 0.5 µm, which made f(I) close to linear.

First ring far too fast
   628 MHz at 80 µA because the node capacitance was too small. Fix: larger stage inverters and a new mirror ratio.

Bias node too slow for the bench runs
   With ``uic`` the ictl node started near vdd and took about 30 ns to settle through about 1 pF of gate. Fix: shorter starving devices and every run starts from an operating point with the ring held in reset.

Fine span twice the target
   The narrow PMOS copy in dac_fine conducted more than its W/L suggested. Fix: a longer copy device.

Band 0 above 140 MHz at the slow corner
   The slow corner turned out to be the fastest one at band 0. Fix: band 0 lowered to 18/21 of iref.

A ``*`` after a device line is not a comment
   ngspice read it as part of the line. Fix: inline comments use ``$``.

Combiner
--------

Clock gate pass devices wired as d, s, g
   The enable drove the gate terminal and the latch never latched. Fix: terminal order d, g, s, b.

Select latch written only to 0.5 V
   An NMOS-only pass lost against the keeper. Fix: a full transmission gate driven by ``load_b``.

Single-device passes in the flops
   An NMOS-only slave pass left the toggle's slave at 0.55 V and a PMOS-only pass made the synchroniser take 1.75 ns. Fix: transmission gates on two inverter-delayed clocks.

Pulse too wide
   A 0.8 µm delay device gave a 550 ps pulse. Fix: 0.25 µm, giving 120 to 260 ps over the corners.

Sequence node did not swing
   The OR node reached only 0.7 V into about 40 fF and the ×3 output had 59 ps of period error. Fix: a two-inverter driver inside each sequence cell.

Edge time depended on stack position
   A phase low in an NMOS stack had to charge the stack nodes first. Fix: parallel PMOS with a weak NMOS pull-down in the sequence ORs and the toggle's clock OR.

Second combiner over the CPU plan
   The first combiner had 543 transistors, and the ten-cycle loop run went over 60 CPU-minutes. Fix: the combiner was remade with 299, without phase buffers, latch gates or a decoder (see the combiner notes).

Pulses of 80 ps on the sequence lines
   In the remade combiner the first delay inverter (0.3 µm by 0.25 µm) fell in about 100 ps into four 1 µm term gates, and the sequence lines reached only 0.44 V. Fix: 2 µm pulse-end devices in the terms, which load the delay inverter and give pulses of about 250 ps at typical.

Pulses lost on phases that only one sequence uses
   The delayed node of P2 drove one term gate and that of P0 four, so the P2 pulse lasted 80 ps and never reached the x3 line. Fix: mim dummies bring every delayed node to four term gates.

Selects changed on the P2 pulse
   With the synchroniser clocked at P1 the selects settled 600 ps after P1 at typical, 190 ps after P2. Fix: the flops capture at P7, and the latches open at the next rising edge of P1 through a NAND with the change, so only P1 times the change.

Toggle output held at 0.45 V
   In the one-phase flop the fall of the 25 fF output node pulled the floating precharged node down to 0.66 V through the nmos gate, and its pmos then held the output node at 0.45 V. Fix: the clock device sits at the output node and the precharged node's device below it. The synchroniser flops got the same order.

Output duty up to 57 %
   A falling output passes one more stage of the toggle than a rising one, 113 ps at the x3 output. Fix: wider evaluate devices and a narrower pull-down in the output stage, which gave 53.1 % at x3 and 50.9 % at x1 at typical.

Keeper on the x3 sequence line
   A pmos keeper gated by the line's own driver either left the pulses too weak to swing (the x3 output ran at 100 MHz) or, at 0.3 µm with a 0.2 µm pull-up, raised the x3 edge pattern from 17 to 28 ps, because a small dip of the line weakens the keeper and grows. Not kept.

Edge pattern on the x3 output (open)
   On ideal phases that fall as an interpolator block's do, the x3 output's rising edges have 16.9 ps of TIE at typical against 3.5 ps for the first combiner on the same bench. A phase that falls while its term device is on, with the term's lower device already off, drops charge onto the sequence line, which the weak pull-up restores in a few hundred ps. P0 and P2 fall 167 ps before P4, and P6 and P8 fall 167 ps before P10, so those edges come about 9 ps early. Mim caps from the delayed nodes onto the line, meant to return the charge, slowed the line so that x3 pulses were lost. Not fixed: a buffer on the phase does not help, because the kick comes from the term device itself turning off. A static pulse gate for each x3 phase, whose output turns the line's device off only at the end of its own pulse, would, at about six transistors a phase.

Remade combiner at the corners (open)
   At fast and cold the x3 pulses were 100 to 190 ps wide and the narrowest did not pass the select mux, so clk_out3 ran at 400 MHz, and a dip of the toggle's floating node during the clock's fall was not restored. At slow the selects settled as the P2 pulse arrived, so the first x3 half period after a change from x3/2 was 88 % of its length. A weaker precharge, a stronger keeper and pulses 20 % longer (commit f862f11) cured the fast corner but let the P0 pulse last into the select change at tt, which gave runts of 46 and 105 ps, so the circuits went back. Not fixed: the pulse end must come well before the latches open at every corner while the pulse stays wide enough at fast and cold.

x3 output at 400 MHz in the loop (open)
   The remade combiner gave 600 MHz on clk_out3 on its own bench at tt with ideal phases, but in the one-off tt loop-bench run from a build whose commit (1cce01d) is not in the repository (schematic) clk_out3 ran at 400.02 MHz for the whole window, while the other outputs ran at 200, 300 and 400 MHz. The slow run of the same commit gave 600.05 MHz. The cause has not been traced. The interpolators' phases have slower and unequal edges than the bench's ideal phases, and the x3 sequence line is the one that loses charge when a phase falls while its term device is on. The loop bench now prints no dj_600, spur_200 or power when an output is off its ratio.

Divider and detector
--------------------

Divider keepers too strong
   A 0.15 µm by 0.5 µm NMOS keeper beat the three-PMOS next-state stack, so next1 stopped at 0.86 V and state1 stuck. Fix: keepers of 0.15 µm by 2 µm (NMOS) and by 1 µm (PMOS).

div high during reset
   div was first taken as state2 inverted, which is high in reset and would rise when reset falls. Fix: a fourth flop sets div on the wrap and clears it when state2 rises.

StrongARM output stuck at mid-rail
   Once ref switched after the div edge one side of the input pair turned off, and the low output stopped near 0.5 V. Fix: an always-on NMOS bridge between the pair's drains.

Detector remembered its last decision by more than 7 ps
   The pair's drains were not precharged. Fix: two precharge PMOS, which leave about 2 ps.

Detector decision point hard to centre
   The StrongARM integrates for tens of ps after the clock edge, so the decision point moved unpredictably with inverter sizes, from -17 ps to +10 ps. Fix: a 4 µm tail and a resized second inverter put it near -1.5 ps at tt. It depends on ref's edge rate.

Check deck stopped with timestep too small
   An ideal supply with trap integration failed. Fix: 0.5 ohm of supply resistance.

Loop bench
----------

Fit latency one ring period off
   The fit runs left the divider out of reset from the start, so its state at the operating point was arbitrary and the first divided edge came one ring cycle early in the loop. Fix: the fit runs release the divider 1 ns before the ring, as the loop does.

Outputs never started in the transistor loop
   The combiner loads its enables only on a change of req, and req was tied low. Fix: the bench toggles req once the phases run, standing in for the logic until its output vector has room for req.

Idle start-up cost as much as the running loop
   A 20 ps step limit made the 170 ns before the ring starts cost 282 s of CPU. Fix: a 50 ps limit, since the truncation-error control already holds steps to a few ps while the loop runs.

Band-end fit runs too short at the fast corner
   Band 0 runs near 60 MHz at the fast corner and made only 7 cycles in 100 ns. Fix: the band-end runs last 50 cycles of the target frequency.

Fitted lock code misses the loop's own (open)
   The fit runs hold the ring, its DACs, the interpolators and the divider, but not the combiner, detector and reference buffer, whose supply current and coupling move the ring by up to 0.05 %. The transistor run then starts up to 24 LSB off and its phase walks by up to 20 ps a reference cycle, which the tracking gear's integrator cannot take up within ten cycles. It inflates dj_600 on that run. The fit's second and third code runs and the alignment run now draw the combiner's mean current from a sink. In the one-off loop-bench runs from a build whose commit (1cce01d) is not in the repository (remade combiner, schematic) that left the tt run 0.5 LSB from its own lock code, and its ten decisions passed the count and sign tests. At slow, however, the ten-cycle run started 14.9 LSB above the loop's own code and the phase walked by -6 ps a reference cycle, where the alignment run had seen +3.4 ps, so every decision was early and the sign test failed. A sink of the mean current does not stand for the combiner's load on the interpolators, which take their currents from the ring's bias. Not fixed yet: the code runs and the alignment run must carry the combiner itself, which the CPU budget of the bench does not allow at present.

Ten-cycle transistor run costs 33 to 57 minutes of CPU
   About 1,060 transistors switch somewhere in every few ps, and the truncation-error control holds the step to a few ps for the whole run. A 20 ns slice of that loop with the ring running (40 to 60 ns, tt) took 88 s, 4.4 s a simulated ns, and 35 s without the combiner. The loop on the 14-bit DAC with the logic's port buffers has about 1,230 transistors, 543 of them in the combiner, 203 in dac_fine and 148 in the port buffers. Its ten-cycle run in the tt loop-bench run at commit 5327924 took 3318 s for 557 ns, 6.0 s a simulated ns. Not fixed: it sets the CI budget, and a combiner of 300 transistors or fewer would take about a fifth of the devices out. With the 160 ns hold of the preset path the ten-cycle run at tt (commit 0fac399) took 3906 s, over the 60-minute limit a run, and the whole bench 86 minutes.

Operating point of the whole transistor loop not found
   In the clean-clone CI run at the second fine DAC and the final bias, the ten-cycle transistor run at tt stopped before its first time point: gmin stepping, source stepping and the transient operating point all failed. The fit and alignment runs, which hold no combiner, found theirs. d_cosim sets every output to 0 at its start and first evaluates the logic on the first time step, so at the operating point ring_rst, div_rst and comb_rst were low although the chip reset was high. The ring then ran free into a combiner out of reset, and that has no consistent DC state. Fix: the bench ORs the chip reset into the three outputs that reset high, as the logic's asynchronous reset does while rst is high. The operating point of the whole deck is then found by dynamic gmin stepping in 22 s.

Settling run too short for the 14-bit tracking gains
   With Kp of 3 LSB and an LSB near 16 ppm the tracking gear slews about 2 ps a reference cycle, so the model's 200 ps start took 128 of the 140 cycles to come within 20 ps at tt, and the 32-cycle lock test saw 32 early decisions and -36 ps. At slow the model's band went through the two outer fit runs, which put its own lock code 23 LSB from the code that the run started at, and the phase walked to -2.3 ns before the integrator turned it. Fix: the run lasts 320 cycles, and the model's band goes through the fit run nearest the lock code, so the model starts at its own lock code as the transistor run does. With the fits of the CI run's loop benches, one-off runs of the settling run at commit 0fac399 (model) settled to 20 ps after 2.45 µs at tt, 2.92 µs at slow and 2.25 µs at fast and passed the lock test at each.

Ring 0.6 % slow after the 160 ns hold
   With the preset codes loaded in the bias state, the bench's hold of 32 edges at 200 MHz left the fine DAC's references 160 ns to settle from the reset codes (band 16, fine 8192) to the presets (band 12, fine 6337). In the alignment run of the tt loop bench at commit 710aa86 (schematic) the ring then ran at 5031 to 5039 ps in the 50 ns after its release, about 0.6 % or 370 LSB slow against the fit run at the same codes, and its period was still falling by about 1 ps in 5 ns. The chip holds the ring for 1.28 µs, but that hold would cost about 40 CPU-minutes on the whole loop. Fix: the bench drives the DAC inputs with the preset codes while the chip reset is high, so the operating point has the DACs settled at those codes, and the register writes run on 2 ns edges, so the logic's reset codes reach the DACs for only about 15 ns before the presets load.

Settling comparison on the transistor core over the CPU limit (open)
   The settle_agreement row needs a 200 ps step in the tracking gear on the transistor loop core. We timed a 20 ns slice of that core (oscillator with the interpolator bias and 15 fF phase loads, divider, detector, reference buffer and the logic through d_cosim with its port buffers) with the ring and divider running, 206 to 226 ns after the start of the loop bench's preset path, in one-off runs at commit 0fac399 on the CI run's netlists (schematic). It took 44.8 s at tt, 39.4 s at slow and 43.9 s at fast, about 2 CPU-seconds a simulated ns, on a machine shared with other runs. On the model the step settles to 20 ps after 2.2 to 2.9 µs, so a transistor run that covers it would take about 100 CPU-minutes against the 60-minute limit a run. Not built: the tracking gear would have to settle in under about 1.5 µs, or the run be split at a saved state, which ngspice cannot do with d_cosim.

Transistor run starts 99 ps early and 8 LSB off
   In the tt loop-bench run at commit 0fac399 (schematic) the ten-cycle run started from settled DACs: the trend of the TIE was 2.1 ps and the code-change steps 2.5 ps. Its first decision, however, saw -99 ps against the -12 ps aimed at, and the ring ran at 200.017 MHz, 8.1 LSB above the loop's own lock code (6328.9 against the preset 6337). All ten decisions were early, the phase walked from -99 to -139 ps, and the sign test failed because it needs decisions of both kinds. We first blamed the combiner, which the alignment run left out. The cause was the reference buffer: the alignment aimed the source's edge at the divided clock, while the detector and the analysis see the reference 83 ps later, behind refbuf. A run without the combiner at tt showed the same -100 ps at its first decision. Fix: the alignment run now goes on to the second divided edge and reads the buffer's delay on the edge that releases the divider. The ten-cycle run's next reference edge follows the first divided edge by a period less the aimed error and that delay, and the edges after it are set from the ring's walk over the first divided period, so that the walk carries the phase error through zero near the middle of the record. The alignment run still leaves the combiner out, with its supply current drawn by a sink as in the fit. We first set the edges inside the ten-cycle run itself, by stopping it at each divided edge and altering a pulse source before resuming. That worked without the combiner (tt, first decision at -18.5 ps for -12 ps aimed), but with the combiner ngspice 45 crashed with a segmentation fault about 15 CPU-minutes after the last resume, so the run is no longer paused.

Fine DAC and ring
-----------------

Twelve-bit binary fine DAC not monotonic
   The review found that a binary code cannot be monotonic at the kit's mismatch. A first 14-bit rework, with a 4-bit coarse level divided by a 10-bit binary splitter, still stepped back by up to 3 LSB at the splitter's carries of 256 and 512 under mismatch (DC, typical, seed 1). Fix: the middle 4 bits are interpolated like the coarse ones, so only a 6-bit binary splitter is left to matching.

Binary weights drifted with the finger width
   The low splitter bits had 0.3 µm fingers and the high bits 4.8 µm fingers. The narrow fingers carried more current a unit, which stepped the code back by 1.7 LSB at 8192. Fix: every splitter weight is built from one unit finger.

Coarse boundaries stepped back by up to 2 LSB
   The coarse router's PMOS switches hold each element's drain at a level that depends on its route, and the element currents followed that level through the cascode. Longer elements and cascodes and a middle terminator of about 1.5 LSB left one of six mismatch samples 0.7 LSB down at 15360 (dac bench, typical). Fix: the never-routed middle terminator is about 4 LSB, so every coarse boundary steps up by about 4 to 8 LSB.

Middle boundaries stepped back by 13 to 18 LSB
   With a PMOS middle router the parts' drains sat at route-dependent levels, and the parts have no cascode. Fix: an NMOS middle router, which puts every part routed to out or dump at that node's voltage.

Fine splitter starved at the slow cold corner
   The splitter's common source s3 sat near 0.56 V, too high for the NMOS switches towards it, and the middle boundaries jumped by 40 LSB. Fix: a PMOS beside each NMOS switch on the paths towards s3.

Ring settled slowly after release and after a fine step
   The control node ictl recovered with a time constant near 4 ns, so the first periods after release ran 7 % short and a full fine step took about 22 ns to settle to 0.1 %. Fix: the control diode and its copies are twice as wide, and dac_band and dac_fine carry twice the current for the same frequency. The time constant is now about 2.5 ns.

Fine step across a coarse boundary moves the ring phase by about 80 ps (open)
   A two-LSB step from 8191 to 8193 reroutes fifteen coarse elements. While the bits settle some elements go to dump, and the router's nodes move between route-dependent levels. The output loses about 6 fC, which the ring integrates into a phase error near 80 ps at band 16. A step that changes only the fine splitter moves 0.04 fC. Not fixed yet: the router's nodes must sit at one level whatever the route.

Fine current rings for about 50 ns after a coarse boundary (open)
   The cascode gates on vbc and the element gates on fref add up to several pF behind small diodes, and the router's moving nodes kick both through their gate-drain capacitance. After a step across 8192 the held DAC's output swings by tens of LSB and is still moving by 0.5 LSB in 8 ns at 50 ns. Not fixed yet: vbc and fref need more current or decoupling, or smaller cascodes.

Band ends unsettled after a full-scale step inside the ring bench's run
   The second ring bench stepped fine from 0 to 16383 inside each band's run and measured the top code 10 ns later. 14 of the 64 band ends failed the settling test at tt, mostly at the top code, because the step rings through the fine DAC's references for tens of ns. Fix: each band end runs on its own from the held ring, with its code settled in the operating point.

Held DAC transient rang from point to point
   Trapezoidal integration on the large steps of a held circuit alternated by 100 LSB between time points. Fix: the dac bench integrates with gear.

Fit runs and loop runs stepped the ring differently
   ngspice lowers trtol from 7 to 1 when a deck holds XSPICE devices, so the fit runs, which hold none, were integrated more coarsely than the loop runs. At band 16, fine 8192 (tt, 50 ps step limit) the ring ran at 254.238 MHz with the default trtol and at 254.440 MHz with trtol=1, 0.08 % or about 40 LSB of the 14-bit code (1.9e-5 of the frequency an LSB at band 11), and at 254.490 MHz with a 25 ps limit. Fix: the fine-gain fit runs set trtol=1, so fit and loop share the step control.

Held start as costly as the running loop
   With the 50 ps step limit the held ring still took 23 to 27 time points a ns, about 40 % of the running loop's 67, and each point of the whole loop costs about 90 ms of CPU. In the first alignment run 2,312 of its 8,609 points fell in the 100 ns before the ring's release. Fix: the bias runs from the start, and the reference runs at 200 MHz until the preset codes load, which cuts the held start to 50 ns and the ring's time at the reset codes to one ring cycle.

Ring still settling a whole window after the preset codes load
   The logic loads band and fine one reference edge after it releases the ring, so the DACs step from band 16, fine 8192 to the lock codes with the ring running. In the tt alignment run on the first 14-bit DAC (band 11, fine 5491) the ring period went from 4729 ps to 5175 ps within 25 ns of the load and was still falling by about 1 ps a ns 85 ns later (5117 ps), a time constant of about 140 ns. The ten-cycle window opens 117 ns after the load, and the loop-bench run at commit 5327924 found the ring at 198.3 MHz there, with 72 ps of period change across the window. The second DAC (4+4+6 segments) does no better on this step: in a one-off run of the ring with its loads and the same step from sources (schematic, tt), the period was 5177 ps 14 ns after the step, 5155 ps at 25 ns, and then rose to 5237 ps at 92 ns and 5262 ps at 150 ns. Fix: every start now passes through the sequencer's bias state of 32 reference cycles with the ring held and its first codes on the DACs (the presets on the preset path), and the loop bench's tt run at commit 0fac399 found the ring at 4998.5 ps after its release. The fine DAC still does not settle from a band step within a few ns, which the step_settle row keeps open.

Interpolator delay still settling after the ring's release (open)
   With the lock codes tied from the operating point, the bias on and the combiner running (schematic, tt, band 11, fine 5491, first 14-bit DAC), the ring period was within 1 ps of its final 5003 ps nine cycles after release, but the delay from d0 to clk_out0 rose from 1321 ps to 1491 ps over the first 150 ns, still by about 0.5 ps a cycle at the end, a time constant of about 65 ns. The loop-bench run saw 17.7 ps of it across its window. Not fixed: the interpolator bias does not yet run at its final current while the ring is held.

Lock code 32 LSB off from a straight line through two fine codes
   The fine gain between codes 6144 and 10240 at band 11 (3770.5 Hz an LSB) put the lock code at 5491, but the ring ran at 5003 ps there (199.88 MHz), because the gain below 6144 is about 5 % lower. Fix: a third fit run at the predicted code corrects it with the same gain. On the second DAC at band 12 (tt) that run moved the code by 3 LSB, from 6334 to 6337.

Settled band ends failed the ring bench's settling test
   In the clean-clone CI run 1 or 2 of the 64 band ends a corner failed the 0.2 % test (tt band 0 at fine 0, slow bands 5 and 9 at 16383, fast bands 1 and 20 at fine 0), so the bench printed no band figure. The test compared two single periods of d0, or an extrapolation from three, and at 50 steps a period single edges scatter with the time step. In one-off runs of the bench's netlist (schematic, tt, band 0 at fine 0 held for 265 ns) the settled periods of d0 scattered by 656 ppm rms at 50 steps a period, 359 ppm when averaged over the eight phases, and 44 ppm at 200 steps, while the mean moved by 300 ppm between 50 and 200 steps. Fix: the post script fits the cycle count of all eight phases against time, with an offset for each phase, a frequency and a frequency slope, and fails a band end whose period moves by more than 0.2 % across the judged record. The run takes 100 steps a period.

Ring still settling 14 ns after its release
   The bias recovers from the release with a time constant near 3 ns at tt and 4 to 7 ns at slow, longer at the lowest bands. In the one-off runs above, judging from 12 ns after the release moved the period by up to 539 ppm from that of a record of 45 ns or more and left slopes of up to 0.34 % across three periods (tt, band 16 and band 30 at fine 0), and judging from 14 ns stayed within 284 ppm. The first run of the shortened bench at slow still found slopes of up to 0.23 % from 14 ns (band 8 at 16383, where the period was 0.15 % short at 14 ns and 0.05 % short at 20 ns). Fix: the post script judges the last 2.5 periods of each run, which start at least 14 ns or 2.2 periods after the release, and each band end's run stops three periods after that point.

Ring bench CPU near the limit of a run (open)
   The bench took 55.5, 48.9 and 58.2 CPU-minutes at tt, slow and fast. Each of its 64 band-end runs held 7.3 periods at 50 steps a period, and each starts from an operating point that needs dynamic gmin stepping (6 to 15 CPU-seconds, about 10 CPU-minutes a corner), which neither a node set on the bias and fine DAC references, KLU, noopiter, rshunt nor other gmin and source stepping settings removed. The band-end runs now stop three periods after the judged start, at 100 steps a period, but this did not cut the CPU. The shortened bench took 55.6 CPU-minutes at tt with the eight cores fully loaded by other runs, and its band sweep alone 36.3 CPU-minutes at slow with about half of them loaded. The operating points and the 14 ns of settling in every run are about half of it. Not fixed: the next cut needs operating points that converge without gmin stepping (the fine DAC's router nodes) or a ring that starts near its running bias.

Step runs skipped after the band sweep
   The first run of the shortened bench at tt and slow wrote no step records. Its counter for the step runs was set after the band sweep, so it lived in the last transient's plot, and the next analysis hid it. Fix: the counter is set before the first analysis, in the constant plot, and the post script prints the band figures without the step records, which only the reach and step figures need.

Ring bench still near the limit after the first cut (open)
   We printed the CPU after every step of a cut-down copy of the bench (schematic, tt, machine lightly loaded). A band end at band 31, fine 16383 took 1.4 CPU-s for the reset and new parse, 2.7 for the operating point and 25.9 for the transient. The transient held 839 time points at about 4.2 Newton iterations a point, and 88 % of its time went into loading the devices. It runs at its limit of 100 steps a period, so its cost follows the number of periods simulated, which the 14 ns of settling and the three periods of record fix. The four step runs hold about 3,000 points each at their 25 ps limit, about a fifth of the bench.

   These were tried and are not used:

   - 50 steps a period cut the points by 27 to 38 %, but the rejected points rose from 19 to 151 and the iterations a point from 4.2 to 4.6, so the CPU fell by only 7 %, and band 0 at fine 0 failed the settling test at tt and fast (0.30 and 0.69 %).
   - abstol=1e-10 and vntol=1e-5 saved 3 % of the iterations.
   - A node set taken from the operating point at band 16, fine 0 let that point converge without gmin stepping in 0.23 s, but every other code still needed gmin stepping (2.3 to 3.2 s).
   - One transient with the ring held between band ends does not pay, because the step limit holds for the whole run and the held fine DAC needs tens of ns to settle after a full-scale step, which costs more points than the operating point it replaces.
   - Shorter windows were checked on the records of the clean-clone CI run at commit 73962e3, cut short where a shorter run would have stopped. Judging from 13 ns after the release moved reach_margin_pct by at most 0.004 and would save about 3 % of the points, and 12 ns failed the settling test at slow (band 22 at fine 0, 0.201 %). Skipping 1.6 periods in place of 2.2 saved 2.5 % of the points, and a record of 2.5 periods after the judged start failed the test at slow for up to 10 band ends.

   Change: the band ends set their codes with alter rather than alterparam and reset, so the netlist is parsed once, and the operating points skip the direct Newton attempt that never converged (noopiter). The step control, the windows and the settling test are unchanged. Run side by side on the same machine, cut-down copies of the old and new deck with bands 0, 1, 30 and 31 (tt, schematic) took 322.6 and 306.4 CPU-s, so the change saves only about 5 %. The whole bench at commit 45f5706 (signoff sim, schematic) took 2729.6 CPU-s (45.5 minutes) at tt and 3098.7 CPU-s (51.6 minutes) at fast with other runs on the machine (load 5 to 8 on 8 cores), against 56.2 and 61.8 minutes in the CI run at commit 73962e3. Most of that drop comes from a lighter load than in CI, so the fast corner can still pass 60 minutes in CI. The figures moved by at most 0.03 in fine_span_max_pct and 0.003 in reach_margin_pct:

   ==================  ============  ============  ==============  ==============
   Figure              tt, 73962e3   tt, 45f5706   fast, 73962e3   fast, 45f5706
   ==================  ============  ============  ==============  ==============
   f_low_mhz           82.372        82.365        100.884         100.887
   f_high_mhz          362.338       362.338       482.749         482.749
   overlap_pct         80.54         80.51         82.16           82.16
   fine_span_min_pct   23.536        23.536        27.026          27.026
   fine_span_max_pct   44.358        44.349        48.068          48.040
   lsb_ppm             27.08         27.07         29.34           29.32
   fine_mid_share      0.5315        0.5315        0.5292          0.5291
   reach_margin_pct    -3.147        -3.147        -1.804          -1.807
   ==================  ============  ============  ==============  ==============

   Not fixed: about 25 CPU-minutes a corner on an idle machine is the floor of this measurement, because its 64 band ends need 43,000 to 49,000 time points at 100 steps a period and its step runs 12,000 at 25 ps. The plan's 5 minutes needs a control node that settles within a few ns of the release, so the 14 ns window can shrink, or fewer devices in the run.

Middle boundary gaps hidden by the linear model
   The model took the fine DAC as linear, with one fine gain a band and int and prop in equal LSBs. The DAC is not: a middle part routed into the low splitter has too little headroom and carries about 226 LSB where one routed to out carries 253. The low bits are then 0.8825 to 0.8999 of the mean LSB each, the middle boundaries step by 23.2 to 36.7 LSB, the top boundaries by 14.7 to 26.9 LSB, and the proportional cells' full scale stands 11.28 to 15.41 % above the low bits' (``signoff sim signoff/cayfab.toml dac --corner tt`` at commit ec2da02, six mismatch samples, schematic). The dac bench now prints these figures, which the rows dac_boundary_step and dac_prop_scale judge, and the model bench runs the ring on the transfer measured at its own corner. In its tt run at commit 7fabb5a (``signoff sim signoff/cayfab.toml model --corner tt``, model fitted to the schematic) the gap start, with 200 MHz halfway across the 26.1 LSB step at 8448 in band 17, never locked. The loop reached the tracking gear at 16.70 µs, fell back to acquisition at 21.90 µs and reached tracking again at 29.30 µs, with the integral code between 8246 and 8455. One of the nine quiet starts (N = 6, phase 0.8) stayed at 7423 in band 9, just below the step at 7424, and the other eight locked in 15.72 to 20.16 µs. lock_us gave no figure, where the linear model gave 16.56 µs in the clean-clone CI run at commit affb809. Not fixed here: the DAC needs more headroom on the path into the low splitter.

   Fix: every current source of the fine DAC keeps its own drain level on every route (commits 5f2f1a0 and 3761648, 218 transistors). Each top element has a cascode on a bias of its own, vbc, and the middle route goes straight to the splitter's source s2 through 16 µm switches. The parts are routed by PMOS pairs with their gates on vss, as the elements are, so a pair that is on carries its part in saturation and the part's drain sits at the same level into out, dump or the low splitter. The parts are 64/2 µm, the low splitter's source sits about 40 mV lower on a wider nlow diode, the output and dump diodes are 740 µm in 74 fingers (a 37:1 output mirror, 15.4 µA of span at ictl at tt), and the never-routed ends are about half an LSB (part end) and three quarters of a unit (low end). nbias, nlow and vbc run at two elements' current, because the larger gates on them recovered over more than a hold. On the dac bench at commit 3761648 (``signoff sim signoff/cayfab.toml dac --corner tt,slow,fast --samples 6``, schematic) the top and middle boundaries step 0.66 to 2.87 LSB at tt, 0.42 to 2.80 LSB at slow and 1.94 to 3.81 LSB at fast, the proportional cells' full scale lies 1.9 to 4.5 % from the low bits', and the smallest step of all is 0.42 LSB. In the own DC deck at tt (DAC, band DAC, bias and held ring, code 8448) each element keeps 0.26 V and its cascode 0.13 V on the middle route, each part 0.18 V, the pair into the low splitter 0.16 V and the low units at least 0.17 V. At slow the low units keep 0.10 to 0.18 V (about three to five kT/q at 125 °C) and at fast the pair into the low splitter 0.13 V, which leaves fast over the row dac_boundary_step. On the model bench in the clean-clone CI run at commit ee4ab5e (model fitted to the schematic and carrying the measured transfer) lock_us came out at 17.84, 18.40 and 17.28 µs at tt, slow and fast, and the gap start locked at every corner.

   Trials on own DC decks and the dac bench's own deck with a changed netlist, before this fix (tt unless named): s2 raised and s3 lowered alone gave middle steps of 9.4 to 14.7 LSB and top steps of 24 to 33 LSB. Element cascodes and saturated part pairs with the old ends (a 64th of a part, three low units) gave 3.0 to 3.6 and 2.6 to 3.4 LSB at tt, and 4.1 to 4.6 and 4.1 to 5.7 LSB at fast. With no low end the middle steps at slow fell to -0.25 LSB at the lowest codes, and with the biases at a quarter of their current the holds still moved 0.11 to 0.31 LSB in their last 8 ns. Not fixed: at fast the largest steps are 3.5 to 3.8 LSB. The corners pull the low splitter's source apart, because slow wants it higher for the low units and fast lower for the pairs into it.

   The output mirror's gain also follows the level of its diode along the code. The low bits weigh up to 18 % more near code 256 and about 8 % less near 16128 than at 8192, and the proportional cells alike, so the ring model gives each segment a gain beside its offset (commit ceb3221).

Logic sequencer
---------------

Gear shift on a settled end point
   A cycle model of the loop compared the integrator only at the two ends of each 32-cycle window. After a pull-in from 5 ns the integrator swung out and back within one window, so the acquisition gear handed over about 170 LSB from the lock code and the tracking gear slipped for thousands of cycles. Fix: the range of the integrator over the window must stay under the next gear's Kp, and the window starts again whenever it does not.

First band-search window short by N
   The divided-clock flops had their own reset synchroniser, which held the Q counter through the first two divided edges after the divider was released. The first window of the search then read one N low, and at N = 7 the search ended three bands too high. Fix: the divided-clock flops take the reference-domain reset, which is released while div_rst still holds the divider.

Slip seen 15 cycles after a 1.6 % step
   The divider phase was first taken from the {Q, R} words of the back-to-back captures. A capture every two cycles and three cycles of handshake on top of the seven to eight cycles the phase needs to move by two ring cycles gave 15 reference cycles. Fix: the divider state is compared at every reference edge in the ring domain, and the flag clears the locked output at once. The testbench now sees 10 cycles.

Fine search repeating its 64-cycle window
   The search ran the 64-cycle window again whenever it ended two to four counts off, which the one-count quantization of the 32-cycle window makes common, and a cold start at N = 8 took 20.4 µs on the testbench. Fix: the 64-cycle window corrects fine and hands over to the acquisition gear whenever it is at most four counts off.

Preset codes loaded after the ring's release
   The preset path skipped the bias state, released the ring on the edge after the enable and loaded band and fine one edge later. The fine DAC's references then settled over about 100 ns while the ring ran, and the first tt run on the 14-bit DAC gave 528 ps of dj_600, mostly trend. Fix: every start passes through the 32-cycle bias state with the ring held and loads its first codes there (the presets, or band 16 or the override with fine 8192 for the searches).

Testbench ring frozen between fine codes
   The behavioural ring in the Icarus testbench computed each half period to 1 ps, so a few fine LSB of change rounded away and the loop never moved. Fix: the ring module runs at 1 fs precision.

Bias
----

Ring frequency at fixed codes doubled from -40 to 125 °C
   At band 16, mid fine code, typical process and 1.2 V the ring ran at 142.7 MHz at -40 °C, 208.6 MHz at 27 °C and 302.6 MHz at 125 °C (drift bench, schematic, typical corner). The beta multiplier used rppd, whose +170 ppm/K leaves the current to follow the mobility, and the ring itself runs about 10 % faster at 125 °C than at 27 °C for the same current. Fix: rsil in the beta multiplier and rhigh across m1, so the bias current falls by about a fifth from -40 to 125 °C.

First rsil bias leaned on a width offset between m1 and m2
   The first compensated version drove a single 16 µm finger of m2 against a 2 µm m1. Drawn as eight copies of m1, the same pair gave 14.8 µA instead of 20 µA and a current that rose again when hot, so part of its temperature slope came from the threshold difference between the two widths, which neither matches nor tracks the process. Fix: m2 is eight repeated instances of m1, and the rhigh branch across m1 supplies the missing fall when hot.

Bias current rose 3 % per 60 mV of supply
   With 4 µm by 1.3 µm PMOS mirrors, their Vsg left m2 little headroom at 1.14 V, and the drift at 1.14 V and 125 °C reached -4.8 % at the typical corner. Longer mirrors of the same width made it worse. Fix: 12 µm by 2 µm mirrors, which bring the slope to about 2 % per 60 mV.

Drift at the slow and fast corners stays near 10 % (open)
   For the same reference current the ring's own rise with temperature depends on the process and on its current, and its supply slope changes sign between the slow and the fast corner. A bias whose shape is the same at every corner can only split the difference, so the slow corner ends high when hot and the fast corner high when cold. Not fixed: a ring whose frequency at a fixed current moves less with temperature would remove most of it.

Oscillator's operating point not found at slow and cold
   At ss, 1.14 V and -40 °C the drift bench's run at band 0 failed its operating point after gmin stepping, source stepping and the transient start, with NaN on every node. The bias alone solves there, and so do the DACs and the ring behind a fixed current. A DC sweep of the bias at slow and cold showed a fold: the start-up sensed nb, and its weak pull-up let st sag to about 0.4 V once nb reached 0.35 V, so from 0.58 to 0.77 V of supply the core also rested at a few µA with the kick half on, and a continuation from zero had to jump across it. Fix: a half-size copy of the core current into 200 kΩ of rhigh senses the core, and st stays at a full-swing high until the core carries about a third of its normal current. The sweep now rises smoothly from 0.5 V, and the normal operating point moves by less than 0.1 mV. Two other detectors that we tried (a kick into nb, a kick driven straight from the copy) removed most of the fold too, but each still failed gmin stepping at one or two of the 18 corner, supply and band points, while this one solved at all of them without stepping failures.

Disabled oscillator's operating point at slow and cold
   With en low at ss, 1.14 V and -40 °C no current flows in the DACs or the ring, and iref was held only by the leakage of the band DAC's diode. The operating point of an enable-step deck failed outright on the mended start-up. Fix: an NMOS clamp holds iref at vss while the bias is disabled. The deck now solves through ngspice's transient start (gmin and source stepping still fail there), and after enable nb is within 1 % of its final value in about 3 ns. While enabled, the clamp's leakage moves iref by 63 µV at ff, 1.14 V and 125 °C.

Noise budget
------------

``.noise`` aborted with "Too many iterations without convergence"
   No source in the frozen deck had an ``ac`` value, and the message does not say so. Fix: ``ac 1`` on the supply source.

Each frozen operating point took 2 s of gmin and source stepping
   With the eight stage nodes forced, Newton's method from zero failed every time. Fix: a ``.nodeset`` of every free node from the planning run's operating point, which brings the whole noise run to about 6 s.

Kick delays biased by the ring's settling
   The ring's period still drifted by 1.2e-4 after 14 cycles, because the fine DAC's reference follows ictl slowly. Against a fixed period that adds about 1.5 ps to a delay taken over three cycles, against kick delays of up to 20 ps. Fix: an unkicked copy of the oscillator in the same deck, so the delays are taken against it on the same time steps.

Edges pushed past the next kick
   Kicks of one sign add up to tens of ps, which moved the one settled edge of a segment past the next kick. Fix: the kicks alternate in sign, and a kick that would come within 0.1 cycle of an edge moves to the next cycle.

Common sources overestimated by half
   Taking the bias noise in phase with Γ at every point predicted a tuning slope 1.5 times the ring's own, because just after the d0 edge the transfer and Γ have opposite signs. Fix: the sign of each bias node's transfer is measured at every bias point, and the tuning run checks the result (ratio 0.98 to 1.11 at the three corners).

Kick run twice as costly on the 14-bit fine DAC (open)
   The new dac_fine has 328 devices, most of them static switches, and ngspice evaluates every one at every step in both copies. The kick run rose from about 180 to 475 CPU-s at tt. Reading edges from 1.2 cycles after each kick and a shorter planning run bring it to 412 s, and a coarser step was tried and rejected (Γ moved by 28 %). Not fixed: a budget costs 7.5 to 9 CPU-minutes a corner without the tuning run, against the 4 minutes planned.

Phase noise set by the current references (open)
   At tt the ring reaches -84.8 dBc/Hz at 1 MHz with a 1/f³ corner of 15 MHz and 105 ps of rj, against -108 dBc/Hz, 300 kHz and 15 ps, and slow and fast are alike. The stage devices alone give -102.7 dBc/Hz and 12.1 ps. The flicker of the bias, of the ring's bias mirrors and of both DACs moves every stage's current together, and the frequency follows the current one for one. Not fixed here: the bias, DACs and mirrors need much larger and longer devices at a lower gm/I, or a filter on ictl and vbn that the fine DAC's settling time allows.

Bias flicker after the first budget, second attempt (open)
   On the circuits with the mended start-up the budget gave 111.2 ps at tt (band 10), of which the bias alone gave 99.8 ps. Its PMOS diode m3 (12/2 µm) gave 70.1 ps alone, m4 45.6 ps, m1 (1/2 µm) 33.5 ps and the rsil resistor r1 (0.5 µm wide) 29.2 ps. Fix: the beta multiplier's transistors have four times the gate area at the same W/L, r1 has 16 times and rp four times the area, and four copies of the core current feed a band DAC diode of 84 fingers at the old density. The budget gave 85.8 ps at tt (band 13, 205.5 MHz). Not met: the bias still gives 74.5 ps and the ring's PMOS diode 31.9 ps.

Bias start-up of several µs with 16 times the gate area (tried, not kept)
   With 16 times the gate area in the beta multiplier the budget gave 57.8 ps at tt, but 3 µs after enable iref was still at 0.3665 V against its operating point of 0.3714 V at tt, and at slow and cold the start-up detector had already released the kick 1 µs after enable. The core regenerates from a third of its current through a large gate charge. Fix: four times the area, which settles within 1 µs at tt and at slow and cold.

Degenerated ring mirrors changed the ring (tried, not kept)
   With 1 kΩ of rsil under every starving device and matching resistors under the ring's diodes, the budget gave 35.4 ps at tt, but its tuning check fell from 1.03 to 0.75, band 0 at fine 0 rose from 87.0 to 108.0 MHz at tt, band 31 at the slow corner fell from 286.3 to 249.5 MHz and the supply slope at band 16 roughly doubled. The ring stays without degeneration.

Drift at band 0 grew with the larger bias devices (open)
   With the kept bias the drift bench at tt gave 2.4 % at band 16 instead of 5.7 % and 2.6 % at band 31 instead of 4.7 %, but 6.1 % at band 0 instead of 3.9 %, with band 0 3.9 % slow at -40 °C and 6.1 % fast at 125 °C. The longer m1, m2, m3 and m4 change the temperature slope of the core current. Not fixed: rp's share has to be set again for the new devices.

Drift at band 0 of the slow corner with the kept bias (open)
   We ran the drift bench on the kept bias at slow and fast (``signoff sim signoff/cayfab.toml drift --corner slow -j 1``, the same at fast, schematic, commit a317d12, whose circuits are those of 2c771b9), with ten mismatch samples at slow and two at fast (seeds from 1, through an uncommitted configuration that adds a stretch row with samples on ``drift.drift_pct`` at that corner). Each figure below is read from the bench's point lines. Faster and slower are taken from the ring at 27 °C and the corner's supply, and the range is the highest frequency over the lowest, less one, over every point of the band.

   .. list-table::
      :header-rows: 1

      * - Run
        - Band 16 faster, slower, range
        - Band 0 faster, slower, range
        - Band 31 faster, slower, range
        - CPU
      * - slow
        - 8.40, 1.27, 9.79 %
        - 15.27, 7.32, 24.38 %
        - 2.93, 0.00, 2.93 %
        - 659 s
      * - fast
        - 5.37, 7.47, 13.87 %
        - 1.29, 1.73, 3.07 %
        - 6.11, 8.11, 15.47 %
        - 666 s
      * - slow, worst of ten samples
        - 9.03, 1.91, 11.15 %
        - 16.81, 8.28, 27.36 %
        - 3.51, 0.00, 3.51 %
        - 720 to 929 s each
      * - fast, worst of two samples
        - 5.27, 7.20, 13.38 %
        - 1.32, 1.71, 3.09 %
        - 5.96, 7.85, 14.97 %
        - 1253 and 1258 s

   At slow the ring runs fastest at 125 °C and slowest at -40 °C, and at fast the other way round. Band 0 at slow is the worst case, with 7.3 % slower at -40 °C and 15.3 % faster at 125 °C. At slow, sample 5 gave the worst figure in every column. Both samples at fast stayed within the fast corner's own figures.

   The band stays fixed in service, so a loop that locks at one end of the range has to follow the ring to the other end with fine alone. The ring bench's reach therefore allows the whole range on each side, 27.4 % (the worst sample at band 0 of the slow corner), in place of the previous bias's 11.2 % fast and 6.5 % slow taken from 27 °C. Run again on the ring data of the clean-clone CI run at 73962e3 (post script only, no new ring simulation), reach_margin_pct falls from -3.15, -4.42 and -1.80 % to -20.66, -21.87 and -19.39 % at tt, slow and fast. With deviations from 27 °C instead (16.9 % fast, 8.3 % slow) it would be -8.85, -10.12 and -7.50 %. After half a band step and one band-search count, the same ring data leave 9.0 to 14.1 % of fine reach for the drift at band 0 and 5.5 to 9.4 % at band 31. Not fixed: the bias has to hold band 0 at slow within a few percent over temperature, because the fine reach there would otherwise have to grow two to three times.

Model
-----

Phase error of several ps at every large code change of the model ring
   The ring model read its code inputs through a sharp threshold halfway along the bridge's 100 ps ramp, and the bridge sets no breakpoint at the ramp's end, so one long time step carried the whole frequency change and the trapezoidal phase integral was off by up to 10 ps. The first divided edge after a preset load moved erratically with the ring's starting phase. Fix: each code input counts in proportion to its voltage, and the ring bounds its step to 4 ps while any code input is between its levels.

Recorded edge times off by up to 1.3 ps
   Edges were read from analog traces written by wrdata, which interpolated across steps of up to 300 ps, and digital nodes came through bridges whose 2 ps ramps had no time point inside. Fix: the model records the digital nodes' event times with eprint, which are exact to the ring's 0.1 ps step past each crossing.

Injected ring noise integrated with errors above the noise itself
   A file source interpolates its samples without breakpoints, so steps straddled the kinks and the phase integral picked up tens of fs every ns. Fix: the noise is a PWL voltage source with 10 ns samples, whose corners are breakpoints.

Jitter transfer read from the loop's own wander
   With the ring's noise injected, the tracking loop wanders by 10 to 30 ps rms, so a lock-in on a 2 ps tone read gains of 1 to 4 at low frequencies. Fix: every tone is run twice with the same seeded noise, once without the modulation, and the divided edges of the two runs are subtracted before the lock-in.

Fine search failing with an LSB far from the table
   With the fine gain table set for one LSB, a ring whose LSB was 1.7 to 1.9 times larger overshot at every correction, and the second 64-cycle window was still five counts off, so calibration failed (the testbench's ring at 1.9 times, and the fast corner's table on the model at N = 7). Fix: from the 32-cycle window on, the search takes its gain from the count's response to the last correction, within a factor of two of the table.

Tracking gear slips cycles with the ring's own noise
   With the noise budget's spectrum injected at tt (L(1 MHz) of -84.3 dBc/Hz and a 1/f³ corner of 15 MHz, led by the bias flicker), the model loop in the tracking gear slipped cycles in every transfer run from 0.1 to 1.6 MHz and held a phase error of 330 to 480 ps rms at 3.2 and 6.4 MHz. A Kp of 2 LSB moves the divided edge by about 1 ps a reference cycle, and the ring's phase wanders by far more than that. So no tracking bandwidth and no random jitter can be given. Not fixed: the ring's noise must come down towards the -108 dBc/Hz of the budget first. Even with that placeholder spectrum the loop held only about 0.2 MHz of bandwidth and slipped at 0.1 MHz.

Fine search ends in cal_fail when the ring's fine gain is half the logic's
   One of nine cold starts at tt (N = 8) ended its band search at band 14 and then failed the fine search. The logic's fine gain of 86 corrects as if one LSB were about 2.3e-5 of the frequency, and the fitted ring (first 12-bit DAC, new bias) had 1.2e-5, so each window corrected about half the error and the 64-cycle window was still more than four counts off. Not fixed here: the fine gain table of the logic must follow the fitted fine gain of the final DAC at each band.

Loop stuck in the acquisition gear after a fast temperature ramp
   With the first rsil bias the ring at band 8 drifted by -4.1 % at -40 °C and +7.7 % at 125 °C. A ramp over the whole range in 40 µs made the loop slip, the recount corrected fine while the ring was still drifting, and the acquisition gear then slipped cycles for the rest of the run without a second count, so locked was still low 20 µs after the ramp (model bench at tt, commit efecb89). Fix: the matched rsil bias leaves ±2.5 % at band 8, and both ramps hold lock. The logic still makes no new count when the acquisition gear cannot pull in.

Operating point of the ring fit not found at slow and -40 °C
   In the clean-clone CI run the model bench's drift run at the slow corner's process and supply with -40 °C failed its operating point, at band 16 with the phase loads, after gmin stepping, source stepping and the transient operating point (about 6 CPU-minutes), so the bench printed no model figure at slow. The bias alone, and the bias with either DAC into a held ictl, converged, so Newton loses its way on the whole oscillator. Fix: a DC sweep of temperature from the corner's 125 °C down to -40 °C in 5 °C steps converges in 9 CPU-seconds, and the drift run starts from that operating point as a ``.nodeset``. The ring then ran at 183.1 MHz, against 189.0 MHz at 125 °C.

Fine DAC's cascode bias slow after power-up (open)
   A first fix started the drift runs from 0 V with the supply ramped over 10 ns. At tt and -40 °C the ring then ran 22.6 % slower than from the DC operating point, with the same bias currents. The fine DAC's ``vbc`` was still at 1.13 V 200 ns after the ramp, against 0.49 V at the operating point, and fell at 0.5 mV/ns. It starts near the supply and only a weak-inversion sink (``xvbcsink``) pulls it down through the gates of all the cascodes, which keeps the fine DAC's elements off for about a microsecond. That fix was dropped. Not fixed in the circuit: the sequencer's bias state lasts 32 reference cycles (1.28 µs), so at a cold enable the band search may start before the fine DAC delivers its current, and ``vbc`` needs a stronger pull-down at start-up.

Tracking gear cannot follow the ring's own noise (open)
   Second attempt at the tracking bandwidth (model bench at tt and fast at commit fbf6adf, slow at 294ef10). Without the tone, the injected ring noise (L(1 MHz) of -83.0 to -85.6 dBc/Hz, led by the bias) moved the phase error by 21 to 81 ps a reference cycle, averaged over 1 µs, before the first slip. The tracking gear's Kp of 3 LSB moves the divided edge by about 2.0 ps a cycle at tt and 2.4 ps at fast. The loop left a ±1 ns window within 3 to 9 µs in every run from 0.1 to 1.6 MHz. At 3.2 and 6.4 MHz it stayed inside, but at 260 to 410 ps rms, which buries any tone the gear could follow (8 ps peak at 1 MHz, 80 ps at 0.1 MHz). So no modulation depth lies above the noise's wander and within the slewing limit, and no tracking bandwidth is measured. Not fixed: the ring's noise must fall by some 20 to 30 dB, or the tracking gear must slew 10 to 40 times faster, which its limit-cycle budget does not allow.

Temperature ramps leave the loop in a gear with no way out (open)
   Both 40 µs ramps (4.1 K/µs) ended unlocked at slow and fast, and the ramp from 125 °C to -40 °C at tt (model bench, commits fbf6adf and 294ef10). At slow the table needs 6232 and 10823, within reach. Two causes are mixed:

   - At fast the ring at fixed codes slows by 13.3 % from -40 °C to 125 °C. After a cold lock at -40 °C in band 5 (fine 9420) the table needs fine 17380 at 125 °C, beyond the 14-bit code, so that ramp must rail at any rate. From 125 °C in band 8 the table needs 1525 at -40 °C, which is within reach.
   - The ramp asks the integrator for up to about 2 LSB a reference cycle at tt and 7 at fast, against 0.047 in the tracking gear and 0.75 in the middle gear. The loop falls behind, and a gear that loses phase before lock is declared slips cycles without end, because the 128-decision rule, the slip check and the count check act only in lock. At tt the middle gear slipped cycles from 62 µs to the end with fine near 8750, against 7762 needed. At fast the acquisition gear slipped cycles after the recount to the end of both runs.

   Not fixed: the logic should rerun the recount on a failed 64-cycle count in any loop gear, and the fine reach or the bias compensation must cover the 13 % at fast. The ramp from -40 °C to 125 °C held lock at tt.

Middle gear never hands over after a supply step at fast (open)
   After the step from 1.20 to 1.14 V at fast the loop slipped, recounted and held phase in the middle gear at about 12 ps rms for the last 20 µs of the run, but never shifted to the tracking gear, so locked stayed low (model bench, commit fbf6adf). The middle gear's Ki of 48/64 LSB with runs of three decisions moves the integer part of the integrator over a range of 3 LSB within 32 cycles, and the shift needs a range below the tracking gear's Kp of 3. The step from 1.14 to 1.26 V relocked in 10.7 µs, and both steps at tt relocked in 10.9 and 11.8 µs. Not fixed: the shift rule needs a range that the middle gear's own limit cycle stays inside.

Loop slips to the end of a temperature ramp once lock is lost
   In the clean-clone CI run at commit 73962e3 the model bench failed one ramp at tt and two at slow. At slow from -40 °C to 125 °C the tracking gear fell behind and lost lock at 40 µs. The acquisition gear then moved fine the right way at its full slew of 6 LSB a reference cycle, but ended at 5506 against the 3187 that the table needs, slipping cycles. At tt from 125 °C to -40 °C the middle gear lagged at its slew of 0.75 LSB a cycle. Its phase error grew to 19 ns over 40 µs without ever moving by one ring cycle in 64 reference cycles, so the count did not fail, and the gear relocked too late. The 128-decision rule and the count check acted only in lock, so neither case had a way out.

   Fix: both checks run in every loop gear. A 64-cycle count more than one ring cycle off moves the integrator by the counted error, with the fine gain the search measured, and restarts the acquisition gear. A run of 128 decisions of one sign restarts the acquisition gear at the integrator's code. Neither switches the outputs off or reruns a search. On the model loop with the fitted rings and timing of that CI run (logic at commit cb7b198, model), all six ramps and six supply steps pass. In every ramp lock drops once, 2 to 5 µs into it, and returns 5.8 to 10.5 µs after its end. The 27 cold starts lock at the same times as in the CI run, with the worst at 19.68, 18.84 and 19.48 µs at tt, slow and fast. The ramp from 125 °C to -40 °C at slow ends at fine 15215, so 7 % of the code is left there.

Lock declared on the cycle that a count failed
   The lock branch of the sequencer came before the count check and tested ``count_ok``, the held result of the last 64-cycle count. When a balanced 32-decision window ended on the cycle that a failing count completed, locked rose and the failure was dropped. The testbench case that forces the window end onto that cycle failed on the logic at commit d2a7816 (locked 1, tracking gear). Fix: lock also needs no failing count in the same cycle, and the failing count then restarts the acquisition gear.

Detector output sampled by 36 filter flops
   ``early`` went straight into the sums of the PI filter, so the integrator, fine, rail and decision flops (36 by the Yosys check of ``tests/rtl/early_fanout.py`` at commit d2a7816) all sampled it on the falling edge. A divided edge on that edge during a slip could load part of a carry and throw the integrator towards a rail. A first fix registered ``early`` once before the sums, which adds a reference cycle to the loop's latency. The acquisition gear's limit cycle then grew to four early and four late decisions, the integrator's range to 24 LSB, equal to the middle gear's Kp, and no cold start on the testbench left the acquisition gear (31 failures in ``make rtl-test``). Fix: one flop samples ``early``, the integrator, fine and rail after either decision are registered beside it, and its output picks one set, so the latency stays half a cycle.

Gear shifts held back by the integrator's lag
   The acquisition and middle gears took 3 to 3.7 times their 32-cycle windows. The integrator converges on the ring's code with a time constant of Kp/Ki, 32 cycles in both gears, so its range over a window kept reaching the next gear's Kp while it worked off the fine search's residual. Loading the middle of that range over 16 cycles at each shift cut cold starts on the testbench to 16.2 to 17.4 µs, but the loaded code was 10 to 30 LSB below the ring's, and runs of up to 32 decisions of one sign followed the shifts (commit 9c89465). Fix: a window runs between two changes of the decisions to early, 24 to 31 cycles apart, and the integrator is loaded with the mean of fine over it. On the testbench the runs after a shift are at most 6 and cold starts lock in 16.6 to 18.1 µs at N of 6, 7 and 8 (commit 9f1fa38). The model bench at tt gave a lock_time of 18.60 µs, against 19.68 µs in the clean-clone CI run at commit 73962e3, with its cold starts at 13.16 to 18.60 µs, both temperature ramps held and both supply steps relocked (commit 9f1fa38, schematic). Not reached: cold starts of 15 µs. The acquisition gear still lasts 1.4 to 5.8 µs of the cold starts on the model bench at tt, because it works off the fine search's residual at a Ki of 6 LSB a cycle before its range over a window falls below the middle gear's Kp. On the logic bench two of the six cold starts at fast have a run of 9 after the shift to the tracking gear (commit 01b1922).

Alignment of a transfer run circled its target with the ring's noise
   With the ring table of the fit at 50 time steps a period (model bench at tt, the fit of commit 7aae38d before the alignment below), the alignment of the quiet 0.4 MHz transfer run ended 1.12 ps from its target after its six secant steps, so the jitter transfer failed and the bench printed no rj_200. With the noise on, the error of the first divided edge is not smooth in the ring's starting phase at the ps scale, so the secant through two close attempts can point anywhere. Fix: after six secant steps the alignment halves the narrowest pair of attempts that lies either side of the target, up to eight times, and never across the phase wrap. Runs that met the tolerance by the secant are unchanged.

No cold start locks with the ring's noise (open)
   The cold starts now carry the ring's seeded noise from the noise budget (L(1 MHz) of -86.1 dBc/Hz at band 12, led by the bias). At tt none of the nine starts locked within 30 µs (model bench, commit 7aae38d, schematic fit). The band and fine searches ended in the same bands as without noise, and the acquisition gear began at 9.38 to 10.26 µs in both cases. It then held for 3.4 to 15.8 µs against 2.5 to 5.7 µs without noise, and the middle gear never handed over to the tracking gear, so locked never rose. In the bench's run before the noise was added (commit d2a7816) every start locked, the worst at 19.68 µs, after reaching the middle gear at 11.9 to 16.0 µs and the tracking gear at 14.3 to 18.5 µs. Not fixed here: the gear shifts must load the integrator at each shift and use a shorter window.

Static combiner
---------------

x3 line never low between terms
   In the first static cut the x3 line was one NAND of six terms with two stacks of six nmos. The line had not fallen when the next term began, the clock never fell far enough for the toggle's master to be written, and clk_out3 ran at x3/2 or not at all (development runs at tt on interpolator phases, before commit 19ecd17). Fix: x2 and x3 are each two NANDs of alternate terms, joined by a NOR and an inverter driver, and x1 and x3/2 get an inverter driver of their own, so no line to the muxes hangs on a stack.

Term 6 ended late on a loaded complement
   The complement of P7 clocked the three synchroniser flops as well as ending term 6, so term 6 ended late, the x3 line was highest just before the P8 term, and that edge came early. Fix: the synchroniser is clocked by the complement of P8, whose term is not used.

Select mux clock node not back at the rail
   A complex AOI mux with three pmos in series restored its clock node so slowly that it was still short of the rail when the next x3 term came, so the delay to clk_out3 changed from term to term. A mux of three transmission-gate levels then lost the x3/2 pulses at slow, where the pulses through three gates no longer reached the clock driver's threshold, and the sequence lines kicked the latch nodes through the gates (development runs after commit 19ecd17). Fix: one NAND for each sequence and a NAND of the four.

Duty runts at x3 at slow
   The toggle's state fell later than it rose, because the slave inverter's nmos was half its pmos and the master inverter's pmos drove the slave's rise through a 1 µm gate. At slow the x3 high time was 722 ps against 833 ps, which the bench counted as 90 runts and 4 wrong rounds (commit 19ecd17). Fix: 2 µm master pmos and 3 µm slave nmos. At commit aca8c40 every output's duty is within 50.0 to 50.7 % at tt, slow and fast.

Selects moved while the sequence lines fell
   With the latches opened straight from term 1, the select bits at slow moved before every sequence line had fallen from the P0 term, with no margin left (development run at slow after commit ccffc64). The bench's runts stayed at 0, so only a probe showed it. Fix: two inverters of 0.3 µm length delay the window, and the bench now prints the margins, 177 ps after the fall and 230 ps before the next term at slow, 90 and 310 ps at fast (commit aca8c40, schematic).

Phase spacing pattern on the x3 edges (open)
   On the combiner bench the interpolated phases are not evenly spaced: the rising edges that clk_out3 follows have 7.0 ps of TIE at tt, 10.7 ps at slow and 7.3 ps at fast on the phases alone, against 2.46, 3.33 and 1.77 ps on clk_out3 (commit aca8c40, schematic). The combiner's own edge pattern partly cancels the phases' pattern, so the combiner_tie row is met on that cancellation and not on an even spacing. Not fixed: the interpolator blocks must space their phases within about 1 ps for the row to hold with margin.

Ring bench cost set by rejected steps and buffered edges
   We timed the parts of the ring bench at tt (schematic, commit d2a7816, on a machine running six other simulations). The whole bench took 978.8 CPU-s: about 810 s for the 64 band ends, 11 to 18 s each, and 169 s for the four step runs. In a reduced deck at band 16, fine 0 the operating point took 1.1 s and the transient 11.2 s, so the transients set the cost. At 100 steps a period that transient held 741 time points, 94 of them rejected, with 3,167 Newton iterations. At 50 steps a period and the default trtol the step control rejected 170 of 632 points, and the CPU fell by only 6 %. With trtol=20 the same run held 309 points with one rejected and took 6.4 CPU-s.

   Coarser steps scattered the settling fit on the buffered phases (d0 to d315), whose sharp edges fall between time points. At band 8 with 120 ps steps the fit gave a slope of 0.233 %, over the 0.2 % tolerance, where the ring's stage nodes gave 0.046 %. At band 0, fine 16383 with 150 ps steps even the stage nodes gave 0.255 %. A band step inside a running ring (band 16 to 17 at fine 0) took about 13 ns to settle within 0.04 %, about as long as the release, so a sweep of all bands in one run would save little more than the operating points.

   Fix: the band ends run at trtol=20 with 60 steps a period and at most 100 ps a step, and they record the stage nodes (a1, b2, a3, b4, b1, a2, b3 and a4, in the order of d0 to d315) for the settling fit. Each run's window follows the period expected from the settled periods of the bands below, read from the last two rising edges of d0. The window used to follow an early period of the band below, which left the top-code records about 30 % longer than needed. The step runs are unchanged, so they serve as a measure of the machine's load. The bench at commit 93c2b2d took 975.6 CPU-s at tt (signoff sim, schematic), on a busier machine where the step runs took 48 to 65 s against 39 to 46 s at d2a7816. An earlier run of the same deck, before its comments were reworded, took 702.0 CPU-s with step runs of 39 to 40 s. Against the step runs of the same run the band ends fell from 4.8 to 3.4 times their CPU, by about 29 %, and the whole bench by about 24 %. Both runs printed the figures below, and every figure moved by less than a tenth of its margin. Neither the old nor the new deck printed step_settle_ns or glitch_ps, because both step runs still end off their final period. With the same deck at slow (commit ab58eed) the bench took 708.7 CPU-s, and the largest settling slope of the 64 band ends was 0.129 % (band 14, fine 0). At fast (commit b402a0f) it took 1005.1 CPU-s on a busier machine, where the unchanged step runs took 54 to 78 s against 39 to 40 s in the 702.0 s run at tt, and the largest slope was 0.159 % (band 1, fine 16383).

   ==================  ============  ============  ============
   Figure              tt, d2a7816   tt, 93c2b2d   limit
   ==================  ============  ============  ============
   f_low_mhz           82.365        82.375        at most 140
   f_high_mhz          362.338       361.990       at least 215
   overlap_pct         80.51         80.55         at least 20
   fine_span_min_pct   23.536        23.562
   fine_span_max_pct   44.349        44.352
   lsb_ppm             27.07         27.07         at most 34
   fine_mid_share      0.5315        0.5360
   reach_margin_pct    -20.664       -20.758       at least 0
   cpu_s               978.8         975.6
   ==================  ============  ============  ============

   Not fixed: the bench took 11.7 and 16.3 CPU-minutes at tt in the two runs above, so the plan of 15 minutes a corner is met only on a lightly loaded machine. The step runs take about a quarter of it, because their 25 ps steps hold the ps-level phase differences that glitch_ps needs, and the 14 ns or 2.2 periods of release recovery at every band end set most of the rest.

Loop bench, cost and stand-ins
------------------------------

Ten-cycle transistor run skipped by its transistor count
   The bench did not start its ten-cycle run above 1,100 transistors, and the loop has 1,231 (oscillator 455, interpolators and divider 301, combiner 299, port buffers 148, detector 24, reference buffer 4), so lock_tt, lock, dj_600, spur_200 and power gave no figure in CI. The run held the ring for 186 ns with 5 ns reference edges, because the DACs saw the reset codes between the chip reset's release and the preset load, and it then ran the ring for 90 ns before the first decision. Fix: the count skip is gone. The DAC inputs take the preset codes from the start until the rising edge after the fine load, so the DACs and bias start settled at the codes and every reference edge up to the divider's release comes every 2 ns. The ring is released at 90 ns. A 20 ns slice of the whole loop at tt (band 13, fine 6556, schematic, commit f06d880) took 30.8 s of CPU after the ring's release, on top of 72.4 s for the 90 ns held start, and a 110 ns slice took 269.4 s, about 1.9 s a simulated ns once the combiner runs. That projected about 15 minutes for the ten-cycle run. With the loop closed on the first divided edge, 41 ns after the ring's release, the ten-cycle run took 821 s at tt and 991 s at slow, and the whole bench 27.1 and 29.3 CPU-minutes (loop bench at commits 7472d74 and 648777a, schematic, on a machine shared with other runs).

Fit and alignment runs with stand-ins for the combiner and the interpolators
   The fit's code runs after the first and the alignment run drew the combiner's mean current from an ideal sink, and the band-end runs loaded the phases with 15 fF capacitors. A sink does not load the interpolators, which take their currents from the ring's bias, so at slow the ten-cycle run started 14.9 LSB off the loop's own lock code. Fix: every fit run and the alignment run holds the interpolators, the divider and the combiner with its 100 fF output loads. In the tt loop-bench run at commit 7472d74 the fit gave lock code 6553 at band 13, and the ten-cycle run found its own code at 6556.3, a miss of -3.3 LSB. At slow (commit 648777a) the fit gave 5212 at band 20 and the loop's own code was 5208.7, a miss of +3.3 LSB. Fast was not run.

Band-end fit runs too long with their loads
   With the combiner and the interpolators on the ring, runs of 50 and 20 target cycles would have cost several CPU-minutes each. Fix: a counter on d0 stops each band-end run at the ring's sixth rising edge, and the frequency is taken over its last three periods. At tt (commit 7472d74) band 0 ran at 101.40 MHz, with its last three periods within 3 ps of each other, and stopped 51 ns after its release. Band 31 gave 330.14 MHz, but its periods still rose from 3019 to 3031 ps, so that figure is a few tenths of a per cent high. It only picks the first band and fills the model's band table. Both band ends took 187 s.

Transistor loop timing moved by xtrtol=7
   ngspice sets trtol to 1 in a deck with XSPICE devices unless xtrtol is given. On a 110 ns slice of the ten-cycle deck at tt (band 13, fine 6556, nominal edges, schematic, commit 3080602), xtrtol=7 took 145 s of CPU against 269 s, but moved the ring period from 5000.06 to 5002.94 ps, the d0 edges by up to 62 ps, the divided edges by up to 50 ps and the phase errors at the first two decisions by +27 and +50 ps. A tenth of their margins is 0.025 ps on the period (the tracking gear's Kp of 3 LSB at 3303.5 Hz an LSB), 4 ps on the edges (dj_600's 40 ps) and 1.2 ps on the phase errors (the 12 ps aimed at the first decision). Fix: every run of the loop bench keeps trtol at 1, the runs without XSPICE included.

Every decision late in the ten-cycle run
   In the tt loop-bench run at commit 7472d74 the ten decisions saw phase errors from -12.1 to -16.0 ps and the detector called all ten late, so the sign test, which needs decisions of both kinds, failed. At slow the same happened at commit 648777a, in the clean-clone CI run at 6a999f9 (-12.6 ps, then +14.8 to +21.8 ps) and on the re-centred core at commit a2f9c9d (-15.3 to +9.4 ps, locked 0). The bench aimed the first decision at -12 ps, on the assumption that the detector turns near the -1.5 ps of its own bench, and the second from the ring's walk over the first divided period, which has the wrong sign when the ring is still slowing down.

   Cause: the detector's sense amplifier is clocked by div, and its 4 µm tail and four precharge devices load the divider's output flop. The divided edge in the loop rises from 10 to 90 % in about 150 ps, 56 ps up to mid-supply and 96 ps above it (tt, alignment run of the clean-clone CI run at 270504f), and the amplifier keeps integrating ref while div climbs. A reference edge that reaches the detector up to 9 to 24 ps after div's mid-supply crossing, depending on the corner, therefore still counts as late. The supply shared through 0.5 ohm plays no part. ``loop.py decision`` places 26 copies of the reference buffer and detector on one recorded divided edge of a loop run, with the loop's supply or a flat one, and steps the reference edge in 2 ps. On the ten-cycle runs of the clean-clone CI run at 270504f it agrees with the loop's own calls to within its step (commit 6268446):

   ======  ==================  ==================  =============================
   Corner  Divided edge        Replay              Loop's own calls
   ======  ==================  ==================  =============================
   tt      decisions 0 and 1   early up to -18.1,  early at -18.3 and -16.6,
                               late from -16.0     late at -11.6 and -11.1
   tt      decision 1, flat    early up to -18.1,
           supply              late from -16.0
   fast    decisions 1 and 2   early up to -10.9,  early at -9.9,
                               late from -8.9      late at -4.4
   ======  ==================  ==================  =============================

   Fix: the alignment run's second divided edge, which the first decision sees, goes through the same replay, and the bench aims from the decision point it gives. The first decision is aimed 12 ps early of the point, at the alignment run's own edge. The second is aimed 12 ps late of it, at the third divided edge predicted from the walk and from half the proportional step of the first decision. The record thus opens with one decision of each kind, as a locked loop dithers, whatever the sign of the walk. The count and sign tests are unchanged. A first version kept the aim from the walk and took it from the decision point. At slow (commit a63c0c8) it locked, but the phase swung from -52 to +17 ps, fine changed in the middle of the output window, and dj_600 rose to 40.58 ps (trend 17.88 ps) against 32.78 ps (trend 9.89 ps) with the old aim at a2f9c9d, so it was dropped.

   Loop bench at commit 6268446 (schematic, re-centred core), with the phase errors of the ten decisions (E early, L late):

   ======  ==============  ===============  ================  ===========  ======
   Corner  Decision point  First two        Rest              Offset from  locked
                                                              decisions
   ======  ==============  ===============  ================  ===========  ======
   tt      -15.3 ps        -28.4 E, -1.9 L  +1.9 to +19.2 L   -15.2 ps     1
   slow    -23.7 ps        -37.3 E, -9.2 L  -3.4 to +42.3 L   -23.3 ps     1
   fast    -9.2 ps         -22.1 E, +6.2 L  +15.2 to +57.9 L  -8.0 ps      1
   ======  ==============  ===============  ================  ===========  ======

   ======  ==========================  ==============  ==============  ====================
   Corner  dj_600 (trend, steps,       spur_200        power           lock_code_miss_lsb
           pattern)
   ======  ==========================  ==============  ==============  ====================
   tt      34.17 (3.39, 6.24, 28.02)   -82.67 dBc      3.484 mW        -5.7
   slow    33.92 (6.75, 7.31, 23.61)   -86.06 dBc      2.772 mW        -10.6
   fast    84.34 (1.98, 5.02, 80.56)   -85.85 dBc      4.431 mW        -9.8
   ======  ==========================  ==============  ==============  ====================

   At slow the old aim on the same core gave 32.78 ps (trend 9.89, steps 0, pattern 24.88) with no code change in the window, where a record with decisions of both kinds has one. Every decision after the second is late, because the ring at the fit's code runs 5.7 to 10.6 LSB slow of the loop's own lock code, more than the tracking gear's Kp of 3 LSB.

   The replay costs about 20 CPU-s. It leaves out how the detector's own decision acts back on the divided edge, so a call within about 1 ps of the point can go either way.

Interpolator delay unsettled in the window when the loop closed on the first divided edge
   The first version of the shorter start closed the loop on the first divided edge, 41 ns after the ring's release. In the slow loop-bench run at commit 648777a (schematic) the ring period settled within 1 ps only 161 ns after the release, the delay from d0 to clk_out0 moved by 44.2 ps across the window, and dj_600 was 45.27 ps (trend 16.76, pattern 31.82), against 31.92 ps (trend 7.13, pattern 26.68) in the slow run from a build whose commit (1cce01d) is not in the repository, whose window opened some 50 ns later. spur_200 was -74.29 dBc and power 2.756 mW. Fix: the loop closes on the second divided edge again, so the ring runs for 81 ns before the first decision, at a cost of about one more reference period in the alignment and ten-cycle runs. In the tt loop-bench run at commit a26c372 (schematic) the delay then settled within 2 ps 140 ns after the combiner's release and moved by 5.13 ps across the window, against 14.58 ps at commit 7472d74. The ten-cycle run took 907 s and the whole bench 28.7 CPU-minutes (fit 589 s, alignment 221 s, settling run 2 s). The miss from the loop's own lock code was -4.5 LSB (6553 against 6557.5). The interpolators' delay still settles for about 100 ns after the release, because their bias does not run at its final current while the ring is held.

Ring, bias and fine DAC sized beyond the model's width range
   The kit's PSP model follows width only up to about 10 µm a finger. A typical sg13_lv_pmos at L = 0.5 µm, Vsg = 0.665 V and Vsd = 0.6 V gave 36.8, 72.0, 110.3 and 94.2 µA at 5, 10, 16 and 24 µm in one finger, and 173.8 µA at 24 µm in three. At L = 4 µm the 24 µm device gave 21.3 µA in one finger and 25.3 µA in three, and an sg13_lv_nmos at Vgs = 0.5 V gave 205.8 µA at 10 µm against 89.7 µA at 5 µm (DC deck of our own, typical models). 26 devices of the ring, 7 of the bias and 39 of the fine DAC had wider fingers, so the ring's PMOS starving devices carried about 1.3 times ictl where 2.4 was drawn, and every ring, DAC and drift figure before commit 7d375a8 was taken outside the model's range. With the same widths split into fingers the ring at tt ran at 170 MHz with 40 µA into its diode and drew 70.5 µA at band 16 and fine 0, so the bands sat far above 150 to 200 MHz.

   Fix: every device has fingers of 0.15 to 10 µm, and a unit test fails on any other finger. The ring's diode is 11.5 µm, so each starving device carries 2.09 times ictl. The band sinks use the diode's own 0.5 µm finger on a base of 22 fingers, and the fine DAC's replica keeps 10 fingers of base, so the fine span grows faster than the band current while the ring's gain falls. At commit d767c66 (own band-end decks with the ring bench's loads and settling test, schematic) the ring covers 75.6 to 320.6 MHz at tt, 65.1 to 255.4 MHz at slow and 94.0 to 420.7 MHz at fast. 175 MHz lies nearest the middle of bands 14, 20 and 8. The fine LSB stays between 22.4 and 26.9 ppm over every band and corner, and adjacent bands overlap by at least 82.7 %.

   A first cut doubled the fine DAC's output mirror in place of narrowing the band sinks. One of six dac-bench samples then failed the settling test at boundary 128 (0.454 LSB in the last 8 ns of a hold against a 1.789 LSB step), and a smaller reference diode made it worse (1.029 LSB at boundary 8192), because the fine DAC's references ring for tens of ns after a coarse step. With the output mirror at a quarter again, all six samples pass, and the smallest step is 0.932 LSB.

   Before the bias was compensated again, the re-centred core met the ring rows at tt (ring bench at commit 71ece4e, schematic: 75.6 to 320.3 MHz, an overlap of 82.7 % and an LSB of 25.5 ppm), but on the model bench at commit c14c889 a temperature ramp railed fine and the supply step from 1.14 to 1.26 V ended in the middle gear at tt, and at fast two of the nine quiet cold starts did not lock within 30 µs and both ramps failed. The cause and the new bias are in the note "Beta multiplier's compensation lost on the in-range ring" below.

   The core is in use with that bias from commit b154059, and with the fine-gain table generated from its tt tuning file from commit 60e6660. Every band end settled at the three corners, and the benches gave the figures below (schematic, and the model fitted to it). The model bench's CPU is the sum over its stages. ``tests/test_device_range.py`` passes on every circuit.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ring bench at b154059: range, overlap, LSB, CPU
        - Model bench at 60e6660: lock_time, failed ramps and steps, CPU
      * - tt
        - 78.04 to 327.44 MHz, 82.59 %, 25.24 ppm, 706 s
        - 15.96 µs, 0 and 0, 556 s
      * - slow
        - 71.33 to 272.22 MHz, 82.66 %, 23.38 ppm, 715 s
        - 17.12 µs, 0 and 0, 487 s
      * - fast
        - 88.00 to 399.75 MHz, 83.02 %, 27.37 ppm, 845 s
        - 17.72 µs, 0 and 0, 574 s

   175 MHz lies nearest the middle of bands 13, 18 and 9 at tt, slow and fast, 150 MHz of bands 9, 13 and 6, and 200 MHz of bands 18, 23 and 13. The fine LSB stays between 21.7 and 27.4 ppm over every band and corner. A band step is still 6.2 to 6.8 % of the frequency at band 0 and 2.0 to 2.2 % at band 30, because every step is one finger on a base of 22. A wider base would need the fine DAC's replica base to grow with it, or the LSB would no longer stay flat over the bands.

clk_out3 pattern in the transistor loop (open)
   In the clean-clone CI run at commit 6a999f9 the ten-cycle transistor run gave a clk_out3 TIE of 112.66 ps at tt and 178.14 ps at fast, almost all of it in the edge pattern, against 22.83 ps at slow. At tt the residual of each edge about a straight line repeats every three edges (+45, -58 and +12 ps on average, within 2 ps from one cycle to the next), so the x3 sequence's phases P0, P2 and P4 (and P6, P8 and P10) reach the combiner unevenly spaced, by up to about a quarter of the 30° step. The combiner bench on interpolator blocks driven from sources gives 1.8 to 3.3 ps, so the spacing error comes from the interpolators as the ring and its bias drive them in the loop. Not fixed: the phases bench, which reads the spacing of the twelve phases from the ring, is not built yet.

Beta multiplier's compensation lost on the in-range ring
   On the in-range core at commit a2f9c9d the drift bench at tt gave 11.19 % at band 16, 5.93 % at band 0 and 7.33 % at band 31 from 27 °C. At band 16 the ring ran from 205.9 MHz at -40 °C and 1.14 V down to 169.3 MHz at 125 °C and 1.26 V, and at each temperature it ran about 6.5 % slower at 1.26 V than at 1.14 V. Runs of the ring alone with a fixed current into ictl (own deck with the drift bench's loads, schematic) show the cause. At 50 µA and tt the ring is only 3.2 % slower at -40 °C and 0.8 % slower at 125 °C than at 27 °C, while the beta multiplier's current fell by 13 % from -40 to 125 °C. At a fixed current the ring slows by 7.9 % for 60 mV of supply at tt, by 10 % at the 28 µA of band 0 and by 9 % at fast, because its nodes swing from rail to rail, while the beta multiplier's current rose by only 4 %. A resistor from vdd into m1, rppd from ictl to vss, band sinks of L = 0.5 µm, a shorter m2 and shorter output mirrors each left the supply slope of ictl at 5.1 % or less for 60 mV (own DC decks at tt, band 16).

   Fix: the core current is the headroom of the PMOS diode m3, vdd less its Vsg, across rsil and rppd in series. It rises by about 10 % for 60 mV at every corner. Vsg falls when hot, and the rsil share of a fifth of the resistance takes up that rise. The diode and resistor have only one operating point, so the start-up detector and its kick are gone, and an NMOS switch in the resistor path cuts the current while the bias is disabled. After the enable, iref is within 1 % of its final value in 105 to 163 ns at nine points of process, temperature and supply, among them every corner at both ends of the temperature range (own enable deck into the band DAC's diode), against 337 ns for the beta multiplier at slow, -40 °C and 1.14 V. The drift bench gave the figures below (schematic, commit b154059 for the headroom bias). Faster, slower and range are taken as in the note on band 0 of the slow corner above.

   .. list-table::
      :header-rows: 1

      * - Run
        - Band 16 faster, slower, range
        - Band 0 faster, slower, range
        - Band 31 faster, slower, range
        - CPU
      * - tt, beta multiplier (a2f9c9d)
        - 8.03, 11.19, 21.63 %
        - 5.28, 5.93, 11.92 %
        - 5.80, 7.33, 14.17 %
        - 334 s
      * - tt
        - 3.81, 5.54, 9.90 %
        - 1.06, 2.10, 3.23 %
        - 0.00, 1.47, 1.50 %
        - 330 s
      * - slow
        - 12.27, 4.10, 17.06 %
        - 6.00, 5.67, 12.37 %
        - 4.68, 3.35, 8.31 %
        - 330 s
      * - fast
        - 2.44, 7.36, 10.57 %
        - 0.17, 1.14, 1.33 %
        - 2.95, 5.26, 8.66 %
        - 318 s

   At tt and band 16 the ring now runs at 188.2 MHz at 1.14 V and 202.1 MHz at 1.26 V (27 °C), and at every corner it is flat or rising with supply. The headroom reference also dropped out of the lead in the noise estimate. The model bench at commit 60e6660 gave L(1 MHz) of -91.5, -91.0 and -92.2 dBc/Hz at tt, slow and fast, led by the ring's PMOS bias mirrors, and an rj_200 of 23.85, 25.18 and 21.96 ps, against 38.31, 36.18 and 34.22 ps with the beta multiplier on the core of the clean-clone CI run at commit 6a999f9 (model estimates from the schematic).

Ring at fixed codes rises by up to 14 % with supply at slow (open)
   With the headroom bias the ring at band 16 of the slow corner rises by 11.5 % from 1.14 to 1.26 V at 27 °C and by 14.4 % at -40 °C (drift bench at commit b154059, schematic), because the ring alone slows by only 5 % for 60 mV at slow, against 8 to 11 % at tt and fast, while ictl rises by 10.4 to 10.7 % for 60 mV (own DC deck at slow, band 16). The headroom current cannot be made less steep, because band 0 at tt and fast, whose ring slows by 10 to 11 % for 60 mV at its low current, rises by only about 3 % over the whole supply range (estimate from the ring-alone runs and the DC currents of own decks). A share of supply-independent current would leave it falling with supply. The temperature slope also still changes sign between the corners. At band 16 the slow corner runs 4.1 % slower at -40 °C and 5.1 % faster at 125 °C than at 27 °C, and the fast corner 2.4 % faster and 4.4 % slower. Not fixed: a ring whose frequency at a fixed current depends less on the process would remove most of both.

   In the clean-clone CI run at commit 6a999f9 the ten-cycle transistor run gave a clk_out3 TIE of 112.66 ps at tt and 178.14 ps at fast, almost all of it in the edge pattern, against 22.83 ps at slow. At tt the residual of each edge about a straight line repeats every three edges (+45, -58 and +12 ps on average, within 2 ps from one cycle to the next). The combiner bench on interpolator blocks driven from sources gives 1.8 to 3.3 ps.

   ``loop.py phases`` runs the ring with its loop loads at fixed codes, as the fit runs do, and places the ring's four phases and the twelve interpolated ones against d0 over the last eight cycles of 150 ns. The pattern is already there without the loop. The rising edges of clk_out3 follow p2, p6 and p10 by 647 to 656 ps, so the combiner adds a few ps at most. These three phases come from three different cells, the 2/3 cell of the first block, the pass cell of the third and the 1/3 cell of the fourth, and each cell type lands at its own offset from its 30° step. The offsets below are taken from the mean of the four pass cells (schematic):

   ===========================  =========  =========  ===================  ===================
   Run                          1/3 cells  2/3 cells  clk_out3 pattern     Pass delay after
                                                                           d0 falls
   ===========================  =========  =========  ===================  ===================
   tt, netlists of 270504f,     -96 ps     -23 ps     +46, -59, +13 ps     0.88 ns
   band 13, fine 6548
   tt, 6268446, band 18,        -3 ps      +10 ps     +12, -11, -2 ps      1.06 ns
   fine 7452
   fast, 6268446, band 11,      -60 ps     +11 ps     +30, -47, +20 ps     0.88 ns
   fine 7352
   ===========================  =========  =========  ===================  ===================

   The four blocks agree within 9 ps for each cell type on the earlier core and within 22 ps on the re-centred one. In every run d90 and d270 come 19 to 24 ps early of their quadrature steps, but the pass cells on them follow only 5 to 15 ps of it, so the ring's phase spacing is not the main cause. The cells ramp while their inputs are low, so they interpolate between falling edges, and the ring's phases are high for only 2.08 to 2.34 ns of the 5 ns period. The cell offsets move with the corner and the band, through the bias that the ring's copy current gives them (vbp at 0.407, 0.461 and 0.542 V in the three runs) and the ring's edges, while the combiner bench drives the same blocks from sources. The interpolated phases still moved by 4 to 11 ps over the eight cycles, 110 to 150 ns after the ring's release. On the re-centred core the loop bench gave a pattern of 28.02 ps at tt and 80.56 ps at fast, and at tt the clk_out3 residuals repeated as +12.7, -10.0 and -2.6 ps, as in the phases run. Not fixed: the 1/3 and 2/3 cells must be centred on the ring's own falling edges and bias over every band and corner, and the combiner bench must drive them from edges and a bias like the ring's.

Loop bench over its CPU plan
   In the clean-clone CI run at commit 6a999f9 the loop bench took 36.7, 29.9 and 46.6 CPU-minutes at tt, slow and fast, against a plan of 45 a corner, and at 270504f 38.2, 31.7 and 48.0. The ten-cycle run took 1283, 1053 and 1623 CPU-s of the latter, the fit 675, 546 and 843 CPU-s, and the alignment run 329, 300 and 413 CPU-s. The fit ran two band ends to their sixth cycle and three code runs of 14 ring cycles each, about 165 CPU-s apiece at tt. The ten-cycle and alignment runs each start with the ring held for its 32-cycle bias state, which took 92.4 CPU-s for its 90 ns of 2 ns reference edges (``loop.py slice 0 26 7607 1``, slow, commit a2f9c9d).

   Fix, with trtol, the 50 ps step limit, the 14-cycle code runs and the ten-cycle record unchanged:

   - The first code run at fine 6144 gives a guess of the lock code from an LSB of 25 ppm. The second runs at the guess, where the DAC's local gain holds, and the lock code is read from the line through both. A third run follows only when the lock code lies more than 1024 LSB from the second code.
   - The band-end runs stop at the ring's fourth rising edge, because they only pick the first band.
   - The reference edges up to the divider's release come every 1 ns. The preset hold then ends on the second rising edge after the fine load, because the logic's fine code reaches the DACs about 430 ps after the falling edge. The held start took 69.8 CPU-s (same slice at commit a63c0c8).

   On the re-centred core the fit at slow gave lock code 7603 in two runs, against 7607 in three with the same ring (commits a63c0c8 and a2f9c9d), and the loop's own lock code was 7613.5 and 7614.0.

   CPU of the loop bench in CPU-s (schematic). The machine was shared with other runs, so the same deck varied by several per cent from run to run.

   ======  =======  =========  =========  =========  =========  ===========
   Corner  Commit   Band ends  Code runs  Alignment  Ten-cycle  Whole bench
   ======  =======  =========  =========  =========  =========  ===========
   tt      270504f  179        496        329        1283       38.2 min
   tt      6268446  89         321        337        1343       34.9 min
   slow    270504f  163        383        300        1053       31.7 min
   slow    a2f9c9d  129        354        261        1004       29.2 min
   slow    6268446  103        252        252        914        25.4 min
   fast    270504f  180        663        413        1623       48.0 min
   fast    6268446  95         394        418        1735       44.1 min
   ======  =======  =========  =========  =========  =========  ===========

   Commits 270504f and a2f9c9d are on the earlier and the re-centred core before this fix.
   The alignment figures at 6268446 include the 19 to 23 CPU-s of the decision-point replay. At slow on the same core the bench fell from 29.2 to 25.4 CPU-minutes. The ten-cycle runs at tt and fast took longer than at 270504f, on the re-centred core and a busier machine, and the 22 CPU-s that the shorter start saves in each of them lie within that spread. Not fixed: the ten-cycle run is about two thirds of the bench, and at fast it took 1735 CPU-s of the 30 minutes planned for it. The fine DAC of about 100 transistors is the next cut.

Fit runs still drifting at fast on the headroom bias
   On the in-range core with the headroom bias the loop bench at fast stopped in its fit, because the ring period of the first code run (band 12, fine 6144, 14 ring cycles) still rose by about 0.25 ps a cycle at its end and the last period lay 0.94 ps from the mean of the last eight, against the 1 ps settling check, with the interpolating fine DAC. A 200 ns run of the same deck (own run of the fit deck of the loop bench at fast) settled within 0.5 ps of its final period after about 18 cycles. The ring's current steps the supply through the 0.5 ohm source when it is released, and the headroom bias, whose current rises about 10 % for 60 mV of supply, follows through its mirror gates for 50 to 100 ns. Fix: every code run of the fit takes 20 ring cycles, and the fine gain and lock code are still taken from the second half of each run.

Fine DAC with a separate proportional path, and its logic
   A fine DAC with an integral input and a proportional path of eight binary steered cells (1 to 128 LSB), each steered between ictl and a replica node held at ictl's level, was built with the logic that drives it (commits 9ab6ce2 and 4f39755). The logic splits the PI filter's output into an integral code and a proportional code that is the gear's Kp after a late decision and 0 after an early one, carries half of each Kp change into the integrator at a gear shift, preloads the integrator with the search's code less half the acquisition Kp, and sets kp_middle to 48 and kp_track to 6 so the swing stays that of the old ±Kp. Its RTL testbench passed 148 checks and the logic bench 0 failures.

   The integral part could not be made of about 100 transistors. Rotating segments of 2048 and 256 LSB drawn straight from ictl with an 8-bit leaf (197 transistors with the proportional path, commit 348920f) moved their nodes between about 0.37 and 0.63 V at every top boundary and stepped 5.8 LSB at 2047 to 2048 at tt, because the kit's NMOS in weak inversion has an output conductance near 0.55 /V even at L = 10 µm, and every dac-bench sample failed. The DAC that was kept beside the proportional path is the interpolating 4+4+6 core, 365 transistors in all.

   On the loop bench (commit a696a96, schematic) the loop with this DAC locked at tt and slow, but the proportional cells' switch charge lands on ictl, which put 29.9 and 35.7 ps of steps into clk_out3's TIE at one code change and raised spur_200 to -52.6 dBc at tt. At fast the replica holder, a two-stage follower with a 3.7 pF dominant capacitor, let the ring period at a fixed code wander by about 2 ps over 200 ns after the release, so the fit never held within 1 ps. Fix: the logic is in use with the fine DAC on decoded lines of the notes below, whose proportional cells and integral core reach ictl through a 32:1 mirror and need no holder. That DAC has 191 transistors, not about 100.

Bias filter left out of circuit (open)
   An RC filter between the bias and the band sinks (2.4 MOhm rhigh, 80 pF of cap_cmim, a 4 µm bypass switch with a half-size dummy, commit ef01ed1) sized the resistor's own noise to 2.4 to 3.6 ps through a 1 MHz loop, and its release stepped the band current by -5.7, -2.7 and -11.9 ppm at tt, slow and fast. But the gate leakage of the band sinks and the fine DAC's reference mirror, about 1.2 pA/µm², leaves -2911, -870 and -6756 ppm across the resistor once the bypass opens, and drifts in at -18, -7 and -47 ppm/µs. With the filter in the model bench's fit (commit e1efedb, tt) the offset moved the table and one quiet cold start stayed in the middle gear, so lock_time was lost. The headroom bias has since taken the bias core out of the ring's noise, which the ring's PMOS bias mirrors now lead. Not fixed: the filter is not in circuit, and it needs sinks with far less gate leakage or a smaller resistor before it can be.

Stale logic library after a Verilator lint stop
   The first build of the decoder of the fine DAC's lines stopped in Verilator on a WIDTHEXPAND warning (a loop index compared with a 3-bit field), but ``ngspice vlnggen`` still returned 0. The make rule copied the library of the previous build, so ``build/cayfab_cosim.so`` and its ``outputs.h`` kept the three output vectors of the wrapper before the lines, and only the d_cosim walk test showed it. Fix: the comparisons are cast to the field's width, and the rule removes the old library before vlnggen runs, so a failed build leaves nothing to copy and make stops.

d_cosim walk dumped no waveform with the lines
   With the 76 lines the wrapper has 155 output bits, and ngspice's ``eprvcd`` refused the command ("currently limited to 93 arguments") and wrote an empty file, which the test read as a VCD without a timescale. Fix: the walk test writes the outputs in dumps of 90 nodes and merges them.

Loop deck without an operating point on the DAC's lines
   The first tt loop-bench run on the fine DAC with decoded lines (commit 296d968, schematic) stopped in its alignment run, whose operating point failed on a singular matrix at the probe bridges. The deck named fine_prop[k]'s probe node ``prop<k>``, which is also the DAC's line ``prop<k>``, so two logic outputs and two probe bridges drove one node. Fix: fine_int and fine_prop keep their prefix in the deck's node names, and the unit test checks that no node is driven by two logic outputs or two probes.

dj_600 on the fine DAC with decoded lines (open)
   In the tt loop-bench run at commit b1669ba (schematic, 1427 transistors, ten-cycle run 1197 CPU-s, whole bench 32.1 CPU-minutes) the loop locked, but dj_600 rose to 47.66 ps (trend 18.88, steps 5.36 at one code change, pattern 31.77), against 39.10 ps (trend 6.26, steps 4.83, pattern 34.36) in the clean-clone CI run at commit 4519ff1 on the interpolating DAC. spur_200 was -65.93 dBc against -87.43, power 3.457 mW and lock_code_miss_lsb -3.5. The ring sat almost at its lock code from the start (a walk of +0.1 ps a reference period in the alignment run), so the decisions alone moved the phase. The four early decisions at fine_int 7693 carried the phase error from -28.4 to -9.0 ps at about 6.5 ps a cycle, and the six late ones at 7693 + 6 left it near -7.5 ps, because by then the ring ran at the code that the window calls its lock code (7699.5). The kink at the change of sign is what the quadratic takes as trend. The ring period also dipped by 1.5 and 1.9 ps for about two ring periods at each code change, where the interpolating DAC's steps were smooth. Not fixed: the code-change dips belong to the DAC, and a record that opens at the lock code shows the loop's own kink, which the aim of the ten-cycle run does not remove.

dj_600 on the fine DAC with decoded lines, second DAC
   With the fine DAC that steers its elements at their drains through common gates and puts complement dummies on the low and proportional switches (merged at commit 3b576ba), the tt loop-bench run (schematic, 1472 transistors, ten-cycle run 1257 CPU-s, whole bench 33.1 CPU-minutes) locked with dj_600 33.88 ps (trend 3.20, steps 6.11 at one code change, pattern 27.73), spur_200 -91.16 dBc, power 4.204 mW and lock_code_miss_lsb +5.2. The ring period settled within 1 ps 42.7 ns after the release, against 270.8 ns on the first DAC. The ring ran 10.7 ps a reference period fast of the reference in the alignment run, so the walk carried the phase error from +50.6 to -2.3 ps through the late decisions and the record has no kink. The delay from d0 to clk_out0 still moved by 15.74 ps across the window and never settled within 2 ps.

First fine DAC on the decoded lines, NMOS switches into the middle splitter
   The first DAC on the decoded lines (commit 3b156a6) kept the cascoded elements of the interpolating DAC and routed the element at the top code into the middle splitter through one NMOS switch. The splitter's source sits at 0.64 V at tt, where an NMOS switch with its gate at vdd barely conducts, so the element's drain stood 0.2 V above it (0.843 against 0.643 V, own DC deck at tt, band 16, held ring). On a two-LSB step from 8191 to 8193 the drain of element 4 crept up by 0.5 V over 15 ns, element 3's drain fell by 0.54 V, and the parts' gate bias dipped by 82 mV. The ring phase moved by about -170 ps and was still 16 ps off 45 ns later (own step deck cut from the ring bench, tt, band 16, schematic). On the ring bench at tt the span and LSB matched the interpolating DAC (lsb 25.23 ppm, span 37.4 to 41.3 %), but only the step of prop code 192 gave a figure.

   Fix: the elements are steered at their own drains, near 0.8 V, by PMOS pairs into three common gates that lead to out, the middle splitter and dump (commit 74670fa). The output mirror is 32:1, so the elements carry eight times the current of the first DAC at the same span at ictl.

Shared node in the top switch tree
   A tree of five PMOS an element, with one device shared by the routes to eo and ed, joined eo and ed through the shared node of the element at the top code, because both of its second devices are on there. About 3.9 µA flowed between the two routes and the top steps came out at -110 to -320 LSB (own DC deck at tt). Fix: one pair of PMOS a route, six an element between the end elements.

Common gate too large to follow the element
   With a 160 µm common gate at L = 0.5 µm into out, the element arriving at out on a step from 8191 to 8193 took about 0.2 ns longer than the parts leaving it, and the DAC put a net -0.50 fC on ictl (own charge deck at tt, DAC with the band DAC, bias and held ring). Fix: common gates at minimum length, 10 µm into the middle splitter and 80 µm into out and dump. At commit 74670fa the net charge is +0.008 fC on the step and +0.033 fC on the return, against 0.08 fC for 1.4 ps, and -0.008 and +0.009 fC for prop code 0 to 2 and back, -0.016 and +0.017 fC for 8000 to 8002 and back, and -0.034 and +0.038 fC for prop code 0 to 192 and back (own charge deck at tt). An earlier trial with a 120 µm common gate at L = 0.5 µm in its own well gave -0.56 fC on the same deck and moved the ring phase by 14 ps (own step deck, tt), which puts the ring's factor near 1.1 for 45 µA of ictl.

Element cascodes without headroom
   With the routes at 0.7 to 0.8 V and the PMOS pairs dropping 0.15 to 0.25 V at 60 µA, the element cascodes ran with 0.03 to 0.06 V across them, and the top steps came out at -110 to -320 LSB at tt (own DC deck). Fix: no cascodes, with the elements at L = 2 µm and every switch's well at its source.

Low splitter carry of 128 at slow
   At slow the units routed to dump had 36 mV across them at code 127, because dump carries most of the elements there (dump 0.318 V, low splitter source 0.363 V, own DC deck at slow, 1.14 V, 125 °C). The carry of 128 stepped -3.28 LSB. Fix: the low splitter's gate bias is raised by about 0.1 V, which leaves the carry at 0.69 LSB at slow and 0.89 LSB at tt (commit 74670fa).

Fine DAC fails dac_monotonic
   The dac bench at commit 74670fa (schematic) fails at tt in all six samples, on the post script's settling check (boundary 1664 moved 0.152 LSB in the last 8 ns of a hold against a step of 0.372 LSB in sample 1). It fails at slow and fast in all six samples on the same check. In the records the smallest step is -1.0 to -4.1 LSB at tt, -3.5 to -6.5 LSB at slow and -0.9 to -4.7 LSB at fast, at 14336 in 17 of the 18 samples and at 2112 in the other, while the DC deck gives +10.8 LSB at 14336 at tt. The carry of 64 falls to -0.81 LSB at tt. The elements' drains move by the few tens of mV between eo, em and ed at each top boundary. Their gate to drain capacitance kicks fref, whose diode carries about 30 µA into some 3000 µm² of gate and recovers over about 100 ns. The cascode and common-gate bias nodes of the trials below recover as slowly.

   Trials on the dac bench's own decks with a changed netlist (tt, sample 2): cascoded elements with their bias at four times the current and the common gates tied to vss gave a smallest step of 0.366 LSB but still moved 1.58 LSB in the last 8 ns of a hold, and the net charge on the step from 8191 to 8193 rose to 0.73 fC. Low switches scaled with their bit's weight took the carry of 64 from -0.68 to -0.01 LSB in sample 2 on their own. In the records of commit 74670fa the common gates' bias drifted by 0.65 mV and the low splitter's gate bias by 0.23 mV in the last 8 ns of the hold at 14336. With that bias at twenty times the current, 8 pF of cap_cmim on the low splitter's gate bias and 4 pF on the parts' gate bias, the smallest step was +0.231 LSB in sample 2 and -0.331 LSB in sample 6, both at 2112, and the low splitter's source still moved 0.03 to 0.2 mV in the last 8 ns after a top boundary, which its capacitance turns into 0.16 LSB at the output. The same changes raised the net charge on the step from 8191 to 8193 to 0.39 fC, so they are not in the netlist. Not fixed: the element drains must stay put without moving fref, and every bias node that the switched nodes touch must recover within a few ns.

   Fix: stiffer references and biases and a low splitter a little over binary (commit eb11317, the next two notes). The dac bench at commit 34960ed passes at tt, slow and fast in all six samples, with smallest steps of 1.786 to 2.207, 1.998 to 2.341 and 1.828 to 2.319 LSB.

Two-LSB steps on the ring bench (open)
   On the ring bench at commit 74670fa (schematic) the step from 8191 to 8193 gave a glitch of 1.889 ps and a settling time of 9.932 ns at tt, and 1.856 ps and 10.0 ns at fast. The steps of prop code 2 and from 8000 to 8002 gave no figure at tt or fast, and no step gave one at slow. The DAC alone puts 0.008 and 0.016 fC on ictl for those two steps (own charge deck at tt). Their period change at the tenth that the row allows is 0.025 ps a period, below the 0.05 ps by which the step runs' edges scatter before a step. The ring's phase lags its ictl current by about 3.7 ns (kp192: 14.22 ps at 3865 ppm at tt), so a step's glitch is about its slope times that lag. The top boundary at 8192 steps 17 LSB at tt instead of one, because the element's current depends on the level of its route, so the two-LSB step across it has the slope of 17 LSB. Not fixed: the top boundary must step about one LSB at every corner while it stays positive under mismatch.

   At commit 34960ed (ring bench, schematic) the step from 8191 to 8193 gave 0.890 ps and 7.072 ns at tt, 1.388 ps and 11.153 ns at slow and 0.520 ps and 6.604 ns at fast, and the step from 8000 to 8002 gave 0.438 ps and 11.451 ns at fast only. The proportional step of 2 LSB still gives no figure at any corner, so glitch and step_settle print none. Not fixed: the step runs need less edge scatter than 0.025 ps a period, within the ring bench's 15 CPU-minutes.

Fine DAC holds unsettled by slow reference and bias nodes
   On the dac bench's own decks with the netlist of commit 74670fa (tt, sample 1, schematic) the hold currents still moved by up to 0.98 LSB in the last 8 ns of a hold, and the step at 14336 came out at -3.06 LSB. Recording the internal nodes showed three slow nodes. Over the last 8 ns of the hold at 14336, fref moved 7 µV, which is about 1.5 LSB at that code, the low splitter's source s3 moved 198 µV and its gate bias nlow 78 µV. s3 takes the charge of a part's drain when the part is routed into the low splitter, and nlow follows s3 through the splitter's gate capacitance. The proportional cells shared nlow, so their source followed it as well.

   Trials on the same decks, each on top of the one before (tt, sample 1, schematic):

   ================================================  ==========  ============  ================
   Change                                            Max drift   Smallest      Top steps
                                                                 step
   ================================================  ==========  ============  ================
   none (74670fa)                                    0.981 LSB   -3.06 LSB     -3.1 to 29.8 LSB
   common gates tied to vss                          1.710 LSB   -2.52 LSB     -2.5 to 29.6 LSB
   nbias and nlow at eight times their current       1.515 LSB   -2.41 LSB     -2.4 to 30.3 LSB
   replica and fref at four times their current      1.158 LSB   +0.133 LSB    10.9 to 26.3 LSB
   proportional cells on a bias of their own         0.657 LSB   +0.254 LSB    13.6 to 25.3 LSB
   replica and fref at eight times their current     0.202 LSB   +0.263 LSB    15.1 to 24.7 LSB
   ================================================  ==========  ============  ================

   Fix: all five changes (commit eb11317). fref now recovers from the element drains' kick within a hold, and a carry on s3 no longer moves the proportional cells. The replica keeps the ratio of its sinks to the band base, so the fine span still tracks the band current. The count stays at 191 transistors.

Binary low splitter carry of 64 under mismatch
   With the stiffer biases, samples 1 to 4 passed at tt, but sample 5 stepped -0.128 LSB at 320 and sample 6 failed the settling check at 1088 (0.105 LSB of drift against a carry of 0.266 LSB). Every carry of 64 came out at 0.26 to 0.57 LSB in the six samples, against a nominal 1 LSB, because the carry compares two halves of the same low splitter and its mismatch is a good share of an LSB. Scaling the low switches with their bit's weight left sample 5 at -0.120 LSB and raised the net charge on the step from 8191 to 8193 to +0.49 fC, so that was dropped. Fix: bits 5, 6 and 7 of the low splitter have 33, 67 and 135 units, one, three and seven over binary, so the carries of 32, 64 and 128 step 2, 3 and 4 LSB nominally (commit eb11317). The splitter then has 269 units with its end, and the middle boundary keeps the same 3-unit margin. The carries of 64 came out at 1.54 to 1.94 LSB at tt.

Middle boundaries stepping 45 to 85 LSB
   At commit eb11317 the middle boundaries stepped 44.7 to 83.4 LSB at tt, against about 3 LSB nominal (dac bench, schematic). A part routed into the low splitter has its drain at s3, about 0.56 V at tt, behind a 1 µm NMOS switch whose source sits that high, so the part kept only about 60 mV across it in weak inversion and carried less than when routed to out or dump (0.613 V at the part's drain against 0.676 V at s2, own record of the dac bench's deck, tt, sample 1). Parts of four times the length (64 µm, L = 2 µm) left the middle steps at 54 to 84 LSB, and raising s2 by a longer nbias diode took them to 26 to 45 LSB but raised the top steps to 21 to 31 LSB (same deck). Fix: the switches from the parts into s3 are 4 µm wide (commit 34960ed). The middle steps came out at 23.2 to 36.7 LSB at tt and 13.9 to 26.1 LSB at slow, and the net charge on the step from 8191 to 8193 at +0.057 fC and on its return at -0.018 fC (own charge deck, tt).

Top and middle boundaries still far from one LSB
   At commit 34960ed the top boundaries step 14.7 to 26.9 LSB at tt and 9.8 to 21.8 LSB at slow, and the middle ones 23.2 to 36.7 and 13.9 to 26.1 LSB (dac bench, six samples, schematic). The top steps still fall with the code, from about 25 LSB at 2048 to about 15 LSB at 14336 at tt, because eo rises as elements join it and the elements at L = 2 µm follow their drain level. The two-LSB step across 8192 on the ring bench has the slope of that step. Not fixed: the element currents must be made independent of the route levels, for example by a cascode with room below it. Fix: element cascodes and saturated part routers, in the note on middle boundary gaps above.

dj_600 at tt over the row on the cascoded fine DAC (open)
   In the clean-clone CI run at commit ee4ab5e (loop bench, schematic) the loop locked at every corner on the cascoded fine DAC, but dj_600 came out at 44.13 ps at tt (trend 15.59, steps 1.33, pattern 31.92 ps), against 36.62 ps at commit affb809 on the previous DAC, and 44.50 ps at slow. A rerun at tt (commit 64ae8ba) gave the same record. Its ten decisions rose from -28.1 to -4.4 ps: three early ones at fine 7381 moved the phase by about 5.5 ps a cycle and seven late ones at 7387 by about 0.6 ps, so even the late code left the ring slow and the tracking gear could not hold it. The cause is the bench's lock code. The ring's period settles over about 120 ns after its release, and which node sets that time has not been traced. A 60-cycle run of the fit's loaded ring at tt (band 17, fine 7384, commit 70473e1) settled at 5000.43 ps from its 24th cycle, while the 20-cycle fit runs read cycles 10 to 19 at about 5000.1 ps. That put the lock code 3.9, 4.6 and 3.8 LSB under the loop's own at tt, slow and fast. The alignment run's walk, taken 41 to 80 ns after the release, read the same ring as on frequency (-0.2 ps at tt), so the aim did not see the miss.

   Attempt (commits eb329d7 and c6df843, reverted in 721087c): the fit run at the guessed code ran 40 cycles and read the ring from its 24th, and the first decision was aimed one proportional step early of the decision point with the reference at its own period after it, so the loop started in lock. In the clean-clone CI run at commit bbb83df (schematic) the lock codes moved to 7387, 6266 and 7799 at tt, slow and fast, and the slow run started 0.3 LSB over the loop's own code. Its decisions then dithered at the detector's threshold, and an early decision at -20.6 ps lay above a late one at -21.4 ps (the replay put the point at -23.7 ps). The sign test, which needs one threshold to split the decisions, failed and the loop was not declared locked at slow. A fine replay of the decision point at 0.25 ps steps on five divided edges of the tt record at commit 64ae8ba moved it from -16.2 to -17.4 ps over the ten cycles. Not fixed: a record that starts in lock dithers within about a ps of the threshold, which moves by more than that with the loop's state, so either the detector's point must hold to a fraction of a ps or the record must cross it once. The tt run of the same CI failed the same way, with an early decision at -14.4 ps above late ones at -14.4 and -16.2 ps, and its decisions changed sign only twice in ten cycles, because the detector's point moved from about -14 to about -17 ps over the record. dj_600 did not fall: 44.23 ps at tt (trend 15.44, steps 1.14, pattern 31.80 ps, a start 1.1 LSB under the loop's own code) and 41.44 ps at slow (trend 22.47, steps 4.29, pattern 21.93 ps). The fast run failed the sign test too (93.71 ps). A record in lock thus carries the limit cycle's own swing of about 10 ps beside the interpolators' pattern, and the row needs that pattern, or the swing, smaller.

Smaller combiner
----------------

Select mux gates that share a node delayed seq4 at P0 and P6
   The first smaller select mux (commit 0590241) has two gates of two sequences each and a NAND of the two, 28 transistors an output against 34. Each gate's pull-up is two groups in series, with the group of seq4 and bit2 next to the gate node of gate A. In an output at x1 that gate node falls at P0 and P6 through the seq1 branch, and both terminals of the output's seq4 pmos fall with it, which holds back seq4 at the same two edges. On the combiner bench at fast clk_out3's TIE went from 1.77 ps (commit 78e5662) to 4.12 ps (commit 0590241), with the P6 edges 2.05 ps late about a straight line through the rising edges against 0.91 ps, while tt and slow gave 2.52 and 2.64 ps (schematic). With the seq4 nmos at the top of its branch and a 2 µm bit2_b pmos the TIE at fast was 4.52 ps. A 0.6 µm seq4 pmos with a 2 µm bit2_b pmos gave 4.27 ps at fast and 3.68 ps at slow (on commit d9d7067). A pull-up branch for each sequence with a select pmos at the gate node removed the coupling and gave 0.77 ps at tt and 1.34 ps at fast, but 5.29 ps at slow, over the row, and 5.84 ps with a 3 µm select pmos, because the x3 gate then restores through the select pmos and the node below it (development runs on the combiner bench on commit 0590241 with this change and the change detector of commit e998ae2, schematic). Not fixed: gate A of commit 0590241 is kept, and the rows hold at all three corners.

Toggle on the clock alone
   A toggle whose master passes through one pmos and whose slave passes through one nmos, both on the clock, needs no clock inverter and saves four devices. At fast the slave rose only to 0.56 V through a 1 µm nmos against its keeper, and no output toggled. With a 2 µm nmos and a keeper of 1 µm length the outputs ran, but the slave's rise through the nmos came late, so the x3 high time fell to 589 ps against 833 ps, with 206 runts and 15 wrong rounds at fast (development runs on the combiner bench on commit 0590241, schematic). Not used.

Toggle with the mux gates as its inverse clock
   A slave with two pmos on the select mux gates and a master that passes through one pmos saves two devices a toggle. At tt the master's low, written through the pmos alone, was not finished within the x3 clock's low time, and clk_out3 ran at 40.7 % duty with 74.3 ps of TIE and 109 runts (development run on the combiner bench at tt on commit 0590241, schematic). Not used.

One select mux gate for every sequence
   One gate with a branch for each sequence and an inverter after it, whose node also served the toggle as its inverse clock, brought the combiner to 403 transistors and gave 1.81 ps at tt and 2.26 ps at fast. At slow the x3/2 outputs ran at half rate in five rounds and clk_out3's TIE was 13.9 ps, and 9.2 ps with wider x3/2 branches (development runs on the combiner bench on commit 0590241 with the change detector of commit e998ae2, schematic). The cause was not traced. The gate rises through three pmos in series at slow, and the master opens on it while the slave stays open until the clock has fallen, so a race between the two is the first suspect. Not used.

Mim in place of the dummy term gates loaded the phases at some corners
   The three phase dummies carried a 1.5 µm nmos and a 0.6 µm pmos with no function but the term's gate load. Mim of the same charge by the rule of about 1.6 fF a µm of gate does not follow the gates over the corners. With a square of 1.52 µm the rising edges of P5, P7 and P11 came 1.9 to 2.0 ps later than with the gates at tt and 0.1 ps earlier at fast, and with 1.38 µm 1.9 ps later at slow and 1.7 to 1.8 ps earlier at fast (development runs on the combiner bench from commit 0590241 on, schematic). Fix: a square of 1.23 µm, under the gates at every corner, so the three edges come 2.6 to 2.7 ps earlier at tt, 1.5 to 1.6 ps at slow and 3.2 to 3.6 ps at fast (combiner bench at commits 78e5662, 0590241 and bb79fda, schematic). They end terms 4, 6 and 10 only, and with the change detector of the same commit clk_out3's TIE moved by at most 0.16 ps (commit e998ae2).

Pattern on the x2 falling edges from gate B's pull-up
   In the mux of commit 0590241 the pull-up of gate B was two groups in series, the seq2 group next to the gate node. In an output at x2 the gate falls at P0, P3, P6 and P9, and at P0 it moved both terminals of its own seq2 pmos while seq2 rose. The P0 edge of that output was delayed against P6, and the falling edges of clk_out0 at x2 had 7.88 ps of TIE at tt (commit 0590241) and 6.55 ps at fast (commit e998ae2) against 0.86 and 0.44 ps at commit 78e5662 (combiner bench, schematic, peak to peak about a straight line through the falling edges from 28 to 48 ns in the bench's table). Fix: each sequence pmos of gate B restores the gate through its own bit0 select pmos at the gate node. The same figure is then 1.29 ps at tt and 1.51 ps at fast, and clk_out3's rising-edge TIE stays within 0.1 ps.

Change detector with one delay stage and a NAND load driver
   A change detector with an XNOR, one delay inverter of 0.6 µm length and a NAND into load_b would save two more devices. At fast the select bits moved 126.9 ps after the sequence lines fell and 286.3 ps before the next term, against 91.9 and 308.6 ps, but at slow outputs 1 to 3 had no rising edge in the steady window (development runs on the combiner bench on commit e998ae2, schematic). Bit 0 of every output never rose there. With the delay inverter's nmos also 0.6 µm long the slow run on commit a8859c6 gave three runts and select bits that moved over 530 ps after one request, so the bench stopped. Not used.

Mux gates paired by coinciding edges moved the TIE to slow
   A gate pairs two sequences, and an output whose gate falls moves the devices of the other sequence in the same gate, which delays that sequence at the coinciding edges. Pairing seq2 with seq4 and seq1 with seq3 makes every such delay common to a whole set of rising edges, at two more devices an output (421 transistors). On the combiner bench clk_out3's TIE was 1.33 ps at tt and 2.20 ps at fast, against 2.69 and 4.34 ps with seq1 and seq4 paired, but 4.44 ps at slow against 2.52 ps (development runs on commit a8859c6, schematic). The combiner's own delay at P0 and P6 partly cancels the interpolators' spacing pattern, which is largest at slow. Not used, because it moves the tightest corner from fast to slow at a cost of eight devices.

One gate for x1 to x2 beside the x3 gate of the first static mux
   A mux with one gate for seq1 to seq3, whose select devices all sit between the gate node and the sequence device, beside the x3 gate of commit 78e5662 and a NAND of the two, has 29 transistors an output and moves no terminal of another sequence. At fast clk_out3's TIE was 2.44 ps, but at slow it was 5.19 ps, over the row, and the change from x3/2 to x3 gave a runt of 729 ps (share 0.875), because the x3/2 rising edges came 69 ps later after their phase than the x3 edges, against 9 ps at commit fe13cd4, through three devices in series on the larger gate (development runs on the combiner bench on commit 0e9ec22, schematic). Not used.

Smaller combiner kept out of use
   With the two-gate select mux and the six-device change detector, and the phases' gate dummies kept, the combiner has 419 transistors against 445 (commit 5f01525). On the combiner bench at that commit (schematic) clk_out3's TIE was 2.530, 2.627 and 4.225 ps at tt, slow and fast, against 2.46, 3.33 and 1.77 ps on the combiner in use, and with mim in place of the dummies as well (413 transistors, commits d9d7067 and fe13cd4, whose netlists are the same) 2.691, 2.524 and 4.336 ps. The combiner in use keeps its 445 transistors, because the smaller mux takes most of the TIE margin at fast.

KLU in the bench decks
   With `.options klu` the model bench's ring fit deck, which holds a `.nodeset`, stopped with "out of memory", because KLU could not create the matrix elements that the nodeset needs (model bench at tt on commit 259559a, and the saved -40 °C deck alone). On an 80 ns slice of the ten-cycle deck at tt KLU took the same 6024 time points and 22021 iterations as Sparse 1.3 and 15 % less CPU (commit 64ae8ba), so the loop bench kept it. In the clean-clone CI run at commit c6df843, however, the loop bench's fit run at tt (band 17, fine 7234) failed its operating point with "timestep too small" under KLU, while the same deck with Sparse 1.3 converged. Fix: every deck uses Sparse 1.3 again.
