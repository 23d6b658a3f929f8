# cayfab

cayfab is a multi-rate fabric clock IP for the network-on-chip of a switch ASIC, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.14 to 1.26 V, -40 to 125 °C). One bang-bang digital PLL locks a four-stage current-starved ring to N times a 25 MHz reference (N of 6, 7 or 8). Four delay-time-adjustment (DTA) interpolator blocks turn four ring phases into twelve phases 30° apart, and a phase combiner builds the fabric clocks at 1, 3/2, 2 and 3 times the ring, which gives 200, 300, 400 and 600 MHz at N = 8.

```
 ref_in ─► refbuf ─────────────┬───────────────► logic clock (25 MHz)
                               ▼
             ┌──────────► bbpd (StrongARM, clocked by div) ── early ──┐
             │                                                        ▼
          divider ◄── d0 ────────┐                       cayfab_ctrl (SystemVerilog)
         ÷6/7/8, state ──────────┼──► {Q, R} capture ──► sequencer, searches, PI gears, lock, registers
                                 │                         │ band[4:0] 76 fine lines sel req
 bias ─► dac_band ─┐             │                         ▼
         dac_fine ─┴─► ring (4 pseudo-differential stages, 8 phases)
                       │ d0 d90 d180 d270, icopy
                       ▼
 dta_bias ─► 4 × interp_block (DTA13, DTA13, DTA23) ─► P0 .. P11
                       ▼
             combiner (sequence OR, select mux, toggle, output inverter) ─► clk_out[3:0], 100 fF each
```

Only rising edges of the phases are used. An output toggles on the rising edge of every phase in its sequence.

| Ratio code | Ratio | Phases | At 200 MHz |
|---|---|---|---|
| 1 | ×1 | P0 P6 | 200 MHz |
| 2 | ×3/2 | P0 P4 P8 | 300 MHz |
| 3 | ×2 | P0 P3 P6 P9 | 400 MHz |
| 4 | ×3 | P0 P2 P4 P6 P8 P10 | 600 MHz |

## Results

The figures below come from one whole `signoff run signoff/cayfab.toml` on a clean clone (`bash .ci/run` with an empty HOME at commit ee4ab5e). It ended in SIGNOFF OPEN (exit 0) after 87.6 minutes of wall time and 327.4 core-minutes, with all three planted faults caught. That is over the 60 minutes that CI is held to (see below). Every analog block is a hand-written schematic simulated in ngspice with the kit's models, junction areas from the kit's own defaults and estimated wire loads. Nothing is extracted yet. "No figure" means that the bench printed none, which fails the row, and the pending list gives the reason.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ring_low, lowest ring frequency | at most 140 MHz | 78.2 MHz | 71.6 MHz | 88.3 MHz | ring bench, schematic |
| ring_high, highest ring frequency | at least 215 MHz | 324.6 MHz | 261.7 MHz | 401.1 MHz | ring bench, schematic |
| band_overlap | at least 20 % | 83.1 % | 83.1 % | 83.6 % | ring bench, schematic |
| lsb (own row) | at most 34 ppm | 25.9 ppm | 24.1 ppm | 28.2 ppm | ring bench, schematic |
| reach_margin (own row), drift allowance 27.4 % a side | at least 0 | -17.87 % | -18.57 % | -16.98 % | ring bench, schematic |
| step_settle, glitch (own rows) | 10 ns, 1.4 ps | no figure | no figure | no figure | ring bench, schematic |
| dac_monotonic (own row), six samples | at least 0.01 LSB | 0.655 LSB | | | dac bench, schematic, tt samples |
| dac_boundary_step (own row), six samples | at most 3 LSB | 2.866 LSB | 2.800 LSB | 3.808 LSB | dac bench, schematic |
| dac_prop_scale (own row), six samples | at most 5 % | 4.51 % | 4.52 % | 4.45 % | dac bench, schematic |
| lock_tt | 1 | 1 | | | loop bench, model settling run and ten-cycle transistor run |
| lock | 1 | 1 | 1 | 1 | loop bench, as above |
| dj_600 | at most 40 ps | 44.13 ps | 44.50 ps | 93.84 ps | loop bench, ten-cycle transistor run, schematic |
| spur_200 | at most -35 dBc | -80.04 dBc | -75.77 dBc | -73.99 dBc | loop bench, ten-cycle transistor run, schematic |
| power | at most 36 mW | 4.885 mW | | | loop bench, ten-cycle transistor run, schematic |
| settle_agreement | at most 20 % | not built | not built | not built | |
| combiner_runts, combiner_wrong_ratio (own rows) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | combiner bench, schematic |
| combiner_tie (own row), clk_out3 at x3 | at most 5 ps | 2.46 ps | 3.33 ps | 1.77 ps | combiner bench, schematic |
| lock_time, cold start at N of 6, 7, 8 and the gap start, quiet ring | at most 20 µs | 17.84 µs | 18.40 µs | 17.28 µs | model bench, model fitted to the schematic and its fine DAC transfer |
| lock_noise (own row), the same starts with the ring's noise that do not lock | 0 | 9 | 8 | 9 | model bench, as above |
| track_bandwidth | at most 2.5 MHz | no figure | no figure | no figure | model bench |
| rj_200, least over bandwidths up to 2.5 MHz | at most 15 ps | 23.73 ps | 24.70 ps | 21.59 ps | model bench, estimate from the schematic's noise |
| temp_ramp (own row), failed ramps | 0 | 0 | 0 | 0 | model bench |
| supply_step (own row), failed steps | 0 | 0 | 0 | 0 | model bench |
| logic_bench, failed checks | 0 | 0 | | | logic bench, model |
| reset_unknowns | 0 | 0 | | | reset bench, Icarus |

Every MOSFET has a width a finger of 0.15 to 10 µm, inside the range where the kit's PSP model follows width, and `tests/test_device_range.py` fails on any other. The bias is a headroom reference, the PMOS diode's headroom across rsil and rppd, in place of the beta multiplier, because at a fixed current the in-range ring slows by 5 to 11 % for 60 mV of supply and the old bias could not follow. 150, 175 and 200 MHz lie nearest the middle of bands 9, 13 and 18 at tt, 13, 18 and 23 at slow and 6, 9 and 13 at fast. The fine DAC has a proportional path apart from its integral code. The logic drives an integral code and a proportional code (the gear's Kp after a late decision, 0 after an early one), carries half of each Kp change into the integrator at a gear shift, and registers 76 decoded lines of the DAC beside them on the same edge (rtl/README.md). The DAC's elements are cascoded and its parts are routed by PMOS pairs in saturation, so each keeps its drain level on every route, and its elements, parts and cells are steered between an output and a dump diode, which reach ictl through a 37:1 mirror. The ring model carries the DAC's measured transfer, an offset and a gain for each segment of 256 codes and the weights of the low bits and proportional cells, from the model bench's own run of the dac bench's deck at each corner. An RC filter on the bias is built but not in use (see the pending list and the failure notes).

The ten-cycle transistor run held 8 ring cycles a reference period and a divided period in every cycle at all three corners, and started 3.9, 4.6 and 3.8 LSB under the loop's own lock code at tt, slow and fast, because the fit's 20-cycle runs read the ring before its period settles, about 120 ns after its release. Its reference edges are aimed from the detector's decision point as the loop bench measures it on the loop's own divided edge, and at every corner the decisions changed sign once and fine followed them, so the loop is locked at every corner. dj_600 misses the row at every corner, at tt too, where it was met on the previous fine DAC (36.62 ps at commit affb809). At tt the record is led by the pattern that repeats every three edges of clk_out3 (31.92 ps), which the interpolator cells make on the ring's own edges and bias, and by a trend of 15.59 ps, because the phase error rose from -28 ps to -4 ps with a kink at the one change of sign, on a ring that even the late code left slow. A start at the settled lock code lost lock at slow (failure notes). At fast the pattern is 79.67 ps. power is 4.885 mW at tt, of which the combiner and its loads draw 1.000 mW.

lock_time is judged on cold starts of a quiet ring. With the ring's own seeded noise, sized from its .noise, none of the nine starts locks within 30 µs at any corner, which the own row lock_noise records. The headroom bias took the bias core out of the ring's noise (L(1 MHz) -91.6, -91.1 and -92.1 dBc/Hz, from about -86 before), which the ring's PMOS bias mirrors now lead. rj_200 is printed as the least random jitter over every tracking bandwidth from 10 kHz to 2.5 MHz, because the tracking bandwidth gives no figure. It is a lower bound.

### Plots

- `plots/cold_start.png`: a cold start on the model at tt and N = 8 from the ring table of a model-bench run, drawn by `make cold-start`.
- `plots/phase_noise.png`: phase noise of the ring by source at tt on the headroom bias, a model estimate from the schematic, drawn by `make phase-noise` at commit 0b3535a.
- `plots/ring_tuning.png`: band by band from fine 0 to 16383 at tt, slow and fast, from the tuning files of the clean-clone CI run at commit ee4ab5e (schematic), drawn by `plots/ring_tuning.py`.
- `plots/lock_transient.png`: the loop bench's settling run on the model at tt (200 ps start, tracking gear, ring fitted at band 17) and the ten decisions of its transistor run against the decision point, from the same run, drawn by `plots/lock_transient.py` from its folder. The locked trace is the bench's 32-cycle lock test.

### CPU time

All figures are CPU time of one thread from the same run.

| Bench | tt | slow | fast |
|---|---|---|---|
| ring, whole bench | 16.7 min | 15.8 min | 17.6 min |
| loop, fit runs | 10.1 min | 11.1 min | 12.0 min |
| loop, decision point and alignment run | 8.1 min | 6.3 min | 9.0 min |
| loop, settling run (model) | 3 s | 4 s | 4 s |
| loop, ten-cycle transistor run | 35.1 min | 24.8 min | 46.9 min |
| model, dac run, fit, noise budget, cold starts, gap start, transfer, ramps and steps (sum of its printed parts) | 12.1 min | 10.1 min | 12.0 min |
| combiner | 2.7 min | 2.5 min | 2.8 min |

The model bench runs up to three of its simulations at once and the loop bench its two band-end runs, since commits 6dc4b8e and 259559a. The clean-clone CI run at commit 721087c, with them, gave the same figures (dj_600 44.13 to 93.84 ps) and ended in SIGNOFF OPEN after 81.5 minutes of wall time and 316.0 core-minutes, with the fault stage at 490 s and all three faults caught, still over the 60 minutes. The spec stage took 70.9 minutes of wall time, led by the loop bench at fast (68.0 CPU-minutes against its 75-minute limit), and the fault stage 15.7 minutes, with all three planted faults caught. The ten-cycle transistor runs cost 30 to 70 % more CPU than in the run at commit affb809 on the previous fine DAC, which has not been cut yet. The whole transistor loop has 1,499 transistors (oscillator 329, of which the fine DAC 218, interpolators and divider 301, combiner 445, port buffers 396, detector 24, reference buffer 4).

## Running it

The project needs the `signoff` command, which is installed on the machine and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

It also needs the tools of the machine on PATH: ngspice 45 with vlnggen and XSPICE, Verilator, Icarus Verilog, Yosys with read_slang, OpenVAF, and the IHP SG13G2 PDK under `$PDK_ROOT`, without which every script stops. Python packages come from `requirements.txt`, which `.ci/run` installs into a virtual environment of the project's own (`build/venv`), because a Debian Python refuses pip installs into the system.

The main command is `make cold-start`. It builds the logic and the ring model and runs a cold start of the loop model at typical, N = 8, from the ring table of a recorded model-bench run (`tests/cases/model_tt.json`), and draws `plots/cold_start.png` (state, band, fine, phase error and locked against time) in about 10 CPU-seconds.

`make check` builds everything, runs the unit tests and the RTL testbench, then `signoff run signoff/cayfab.toml` whole with one job more than the machine has cores, and prints the pending list. `.ci/run` installs the system packages, calls it and prints the CPU time of all its children in core-minutes and its own wall time. A machine of 2 cores cannot finish it within CI's 120 minutes.

Benches at one corner (`CORNER=slow` or `fast` for the others): `make ring`, `make drift`, `make model-bench`, `make loop` (the loop bench, which draws `plots/lock_transient.png` from its settling run), and `make logic-bench` and `make reset`, which have no corner. `make noise` runs the ring's noise budget, `make phase-noise` runs it and draws its plot, `make plots` redraws the plots, and `make crossings` runs the drift and dac benches at the corners of `crossings/crossings.toml`, outside CI. The phases, ratio and divider decks of the first closed loop are not in the sign-off configuration, so their make targets do not run until they come back with the drawn interpolator block. `make logic`, `make model`, `make unit` and `make rtl-test` build and test the parts.

## Lock

The loop bench declares the loop `locked` when, over the last 32 reference cycles of its settling run, the ring makes exactly N cycles per reference cycle, the detector gives between 8 and 24 early decisions, and the phase error between the rising edges of the reference and the divided clock stays within 100 ps. The whole transistor loop needs more than 30 minutes a corner for such a run, so the loop bench splits it as the specification allows:

1. Fit. The transistor ring, with its bias, DACs and every load it has in the loop (the interpolator blocks, the divider and the combiner with its 100 fF outputs), is run at the corner with its codes tied. Two band-end runs, each stopped at the ring's fourth rising edge, pick the band. A fine run of 20 ring cycles at a first code and a second at the code that a 25 ppm LSB predicts give the fine gain and the lock code, each from the second half of its run, and a third run at the predicted code follows only when it lies far from the second. Every run sees the supply drop of the whole loop through the 0.5 Ω source.
2. Settling run. The loop model, fitted to those runs with its band through the run nearest the lock code, starts through the preset path at that code with a 200 ps phase error and runs 320 reference cycles. It gives `settle_ns` and the 32-cycle lock test.
3. Alignment run. The transistor run's own start, combiner and all, up to its second divided edge. It gives the first divided edge, the ring's walk over the next reference period, and the reference buffer's delay on the edge that releases the divider. The detector's decision point in the loop is then found on the alignment run's second divided edge, by 26 copies of the reference buffer and the detector stepped 2 ps apart on that recorded edge (`loop.py decision`), because the divided edge rises over about 150 ps and the detector still calls late up to 9 to 24 ps after its mid-supply crossing. The transistor run's reference edges are aimed from these, the first decision 12 ps early of the decision point, so that the walk carries the phase error through the decision point near the middle of the ten cycles.
4. Transistor run. Every analog block on transistors, with the logic through d_cosim. The logic drives the DACs, divider and combiner through the kit's port buffers (sg13g2_buf_1, 10 fF of route each), and its register port receives band_override, fine_preset, a ratio write and ctrl.enable from a digital source. The DAC inputs take the preset codes from the start until the rising edge after the fine load, by which the logic drives the same codes, so the run starts from DACs and bias settled at those codes as the chip's 1.28 µs bias state leaves them. Every reference edge up to the divider's release comes 1 ns apart, so the logic's 32-cycle bias state holds the ring for 32 ns. The logic then releases the ring, releases the divider two edges later and closes the loop on the second divided edge, so the interpolators' delay settles for a reference period more. The three logic outputs that reset high (ring_rst, div_rst, comb_rst) also take the chip reset, because d_cosim holds every output at 0 until its first time step. Every one of the ten cycles must hold exactly N ring cycles per reference period and per divided period. The decisions must be of both kinds, split by one phase-error threshold, and fine must move with every change of decision and never against one.

The bench runs every step at every corner, whatever the loop's transistor count. trtol stays at 1 in every run, because a slice of the ten-cycle deck with `xtrtol=7` moved the phase errors at the decisions by up to 50 ps.

`locked` is 1 only when the settling run passes the lock test, keeps the tracking gear and holds `locked` once it has risen, and the transistor run passes both of its checks.

The transistor run's other figures are taken over its last eight reference cycles, and only when every output runs at its ratio of the ring:

| Figure | Meaning |
|---|---|
| `dj_600_ps` | TIE of clk_out3 (600 MHz), peak to peak, after a straight line is removed |
| `dj_trend_ps` | the part of that TIE that a quadratic in time follows |
| `dj_steps_ps` | the part that steps at the fine-code changes |
| `dj_pattern_ps` | what remains, the pattern of the edges |
| `spur_200_dbc`, `power_mw` | 25 MHz spur on clk_out0, power from the supply |
| `lock_code_miss_lsb` | preset fine code less the loop's own lock code, which is the mean code in the window moved by the mean frequency error through the fitted fine gain |
| `ring_settle_ns`, `delay_settle_ns` | time for the ring period to settle within 1 ps after fine loads, and for the delay from d0 to clk_out0 to settle within 2 ps after the combiner's release |

Each part is taken against its own straight line, so the three parts add up to the TIE edge by edge but their peak-to-peak values do not add.

## Bring-up record

- The loop was first closed on behavioural blocks only (`model/behavioural_loop.py`, 200 reference cycles at N = 8 with ring figures typed in, not fitted). A 206.6 ps start settled in 53 tracking cycles and the last 32 cycles stayed within ±1.4 ps, with 4.8 s of CPU. N = 6 and 7 also locked.
- The blocks were then swapped in groups rather than one at a time, because each transistor loop run costs most of an hour: the ring with its DACs, bias, interpolators and divider in the fit runs, then every block at once in the transistor run. The intermediate single-block swaps were not run.
- A 50 ns run of the whole transistor loop (ring running, about 1,100 transistors with the first-cut interpolators; 1,058 now) took 237 s of CPU at tt, after 282 s for the 170 ns of start-up before the ring runs (20 ps step limit at the time). A whole settling run of 4.4 µs would take about 5.8 hours a corner, which is why the loop bench splits.
- The second stage was built part by part: the complete logic with its Icarus testbench, reset bench and logic bench; the temperature-compensated bias and its drift bench; the 14-bit fine DAC with the shared oscillator and phase-load subcircuits, the ring bench's new rows and the dac bench; the loop model, its fit from transistor runs and the model bench; the noise budget; and the loop bench on the new logic. Each part was run on its own at tt while it was built. The whole loop bench ran once at tt on the first 14-bit DAC before the second one landed, and did not lock (see the pending list). Slow and fast were first run in the clean-clone CI run that gives the results above.
- Four further parts were then built side by side: the ring bench's settling judgement on a fit of all eight phases, the sequencer's bias state with the codes loaded and the ring held, the model bench's operating point at slow and -40 °C by temperature continuation, and the bias with its start-up on a copy of the core current and larger gate areas for flicker. Each was run on its own at one or more corners, and the clean-clone run above is the first run of all of them together.
- The third stage was again built as parts side by side, each run on its own at one or more corners: the logic's lock and filter hazards, its gear shifts and the generated fine-gain table; the model bench's cheaper fit and its noisy cold starts; the static combiner with its own bench; the ring bench's step control; the loop bench with real loads in every run and no transistor-count limit; and the oscillator core inside the model's width range, which is kept in the history but not used. The clean-clone run at commit 6a999f9 is the first run of the parts in use together.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks, the loop bench and the measurement code |
| `rtl/` | `cayfab_ctrl`, one module a file, and its d_cosim wrapper (`rtl/README.md` has the register map and start-up sequence) |
| `model/` | Verilog-A ring, the loop model, the d_cosim pin order and the noise budget |
| `crossings/` | The crossing corners, for `make crossings` |
| `signoff/` | The locked limits, the configuration and the pending list |
| `tests/` | Unit tests, the RTL testbench, `tests/cases/` and `tests/fixtures/` |
| `doc/` | Design review, design failure notes, the model and the noise budget |
| `plots/` | Plot scripts and their PNGs |
