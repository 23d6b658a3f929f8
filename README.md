# cayfab

cayfab is a multi-rate fabric clock IP for the network-on-chip of a switch ASIC, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.14 to 1.26 V, -40 to 125 °C). One bang-bang digital PLL locks a four-stage current-starved ring to N times a 25 MHz reference (N of 6, 7 or 8). Four delay-time-adjustment (DTA) interpolator blocks turn four ring phases into twelve phases 30° apart, and a phase combiner builds the fabric clocks at 1, 3/2, 2 and 3 times the ring, which gives 200, 300, 400 and 600 MHz at N = 8.

```
 ref_in ─► refbuf ─────────────┬───────────────► logic clock (25 MHz)
                               ▼
             ┌──────────► bbpd (StrongARM, clocked by div) ── early ──┐
             │                                                        ▼
          divider ◄── d0 ────────┐                       cayfab_ctrl (SystemVerilog)
         ÷6/7/8, state ──────────┼──► {Q, R} capture ──► sequencer, searches, PI gears, lock, registers
                                 │                         │ band[4:0] fine[13:0] sel req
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

The figures below come from one whole `signoff run signoff/cayfab.toml` on a clean clone (`bash .ci/run` with an empty HOME at commit 82ec32e). The commits after it change the documents and the pending list's reasons, re-aim the planted fine-reference fault, and stop the loop bench's output figures when an output is off its ratio, which the CI run did not reach. Every analog block is a hand-written schematic simulated in ngspice with the kit's models, junction areas from the kit's own defaults and estimated wire loads. Nothing is extracted yet. "No figure" means that the bench printed none, which fails the row, and the pending list gives the reason.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ring_low, lowest ring frequency | at most 140 MHz | 82.4 MHz | 75.8 MHz | 100.9 MHz | ring bench, schematic |
| ring_high, highest ring frequency | at least 215 MHz | 362.3 MHz | 283.5 MHz | 482.7 MHz | ring bench, schematic |
| band_overlap | at least 20 % | 80.5 % | 79.4 % | 82.2 % | ring bench, schematic |
| reach_margin (own row), drift allowance 27.4 % a side | at least 0 | -20.66 % | -21.87 % | -19.38 % | ring bench, schematic |
| lsb (own row) | at most 34 ppm | 27.1 ppm | 23.2 ppm | 29.3 ppm | ring bench, schematic |
| step_settle, glitch (own rows) | 10 ns, 1.4 ps | no figure | no figure | no figure | ring bench, schematic |
| dac_monotonic (own row), six samples | above 0.01 LSB | met (smallest step 1.71 LSB) | | | dac bench, schematic, tt samples |
| lock_tt and lock | 1 | no figure | no figure | no figure | loop bench |
| dj_600, spur_200, power | 40 ps, -35 dBc, 36 mW | no figure | no figure | no figure | loop bench |
| settle_agreement | at most 20 % | not built | not built | not built | |
| lock_time, cold start at N of 6, 7, 8 | at most 20 µs | 19.68 µs | 18.84 µs | 19.48 µs | model bench, model fitted to the schematic |
| track_bandwidth | at most 2.5 MHz | no figure | no figure | no figure | model bench |
| rj_200, least over bandwidths up to 2.5 MHz | at most 15 ps | 38.51 ps | 35.68 ps | 34.57 ps | model bench, estimate from the schematic's noise |
| temp_ramp (own row), failed ramps | 0 | 0 | 0 | 0 | model bench |
| supply_step (own row), failed steps | 0 | 0 | 0 | 0 | model bench |
| logic_bench, failed checks | 0 | 0 | | | logic bench, model |
| reset_unknowns | 0 | 0 | | | reset bench, Icarus |

In CI the loop bench fits the ring and runs the model's settling run at every corner, which locked at all three. It then stops without a transistor figure, because the whole loop has 1,231 transistors and the bench starts the ten-cycle run only at 1,100 or fewer. With the remade combiner that run was made once at each corner, on the loop bench at commit 1cce01d with the budget raised for the purpose (schematic), on a machine shared with other runs:

| Ten-cycle transistor run | tt | slow | fast |
|---|---|---|---|
| Ring and divided periods of 8 ring cycles | all ten | all ten | not finished |
| Decisions and fine | early, then nine late, fine 6556 to 6553 to 6559, sign test passed | all ten early, phase from -22.7 to -102.3 ps, sign test failed | |
| Start from the loop's own lock code | 0.5 LSB | 14.9 LSB | |
| Output frequencies | 200.01, 300.00, 400.02 and 400.02 MHz (clk_out3 off its ratio) | 200.02, 300.03, 400.04 and 600.05 MHz | |
| TIE of clk_out3 (trend, steps, pattern) | 7.65 ps on the 400 MHz clock, so no dj_600 | 31.92 ps (7.13, 0.00, 26.68) | |
| Power (combiner and its loads) | 3.536 mW (0.732) | 2.753 mW (0.722) | |
| CPU: fit, alignment, ten-cycle run | 772, 474 and 3916 s | 678, 390 and 2982 s | 945 and 560 s, and the ten-cycle run stopped by signoff's 115-minute time-out after about 80 CPU-minutes |

So the transistor loop passed the count and sign tests at tt, started 0.5 LSB from its own lock code, while at slow it started 14.9 LSB off and walked away in ten cycles (see the failure notes). The 600 MHz output ran at 400 MHz in the tt loop, although the remade combiner gives 600 MHz on its own bench at tt with ideal phases, so the loop bench now prints no output figure when an output is off its ratio (commit after the run). None of these figures gates CI.

rj_200 is printed as the least random jitter over every tracking bandwidth from 10 kHz to 2.5 MHz, because the tracking bandwidth gives no figure. It is a lower bound, printed only when it is over the limit. The noise budget on its own at a 1 MHz bandwidth gave 85.8 ps at tt and 83.7 ps at slow on the present bias (`model/noise_budget.py` at commit 2c771b9, schematic, model estimate), against 111.2 ps at tt before the bias's gate areas were raised. The drift bench, which no row uses and CI does not run, gave on the present bias a drift at fixed codes of 2.44 % at band 16, 2.55 % at band 31 and 6.06 % at band 0 at tt from 27 °C (commit 2c771b9). From one end of the temperature and supply range to the other it gave 24.4 % at band 0 at slow, 27.4 % in the worst of ten mismatch samples there, and 15.5 % at band 31 at fast (commit a317d12, schematic). The ring bench's reach_margin now allows 27.4 % a side, because a loop locked at one extreme must reach the other with fine alone.

### Plots

- `plots/cold_start.png`: a cold start on the model at tt and N = 8 from the ring table of a model-bench run, drawn by `make cold-start`.
- `plots/phase_noise.png`: phase noise of the ring by source at tt on the present bias, a model estimate from the schematic, drawn by `make phase-noise` at commit 2c771b9.
- `plots/ring_tuning.png`: band by band from fine 0 to 16383 at tt, slow and fast, from the tuning files of the same clean-clone run (schematic), drawn by `make plots` after `make check`. A cross marks a band end that failed its settling test.
- `plots/lock_transient.png`: the loop bench's settling run on the model at tt (200 ps start, tracking gear, ring fitted at band 13), from the one-off loop-bench run at commit 1cce01d, drawn by `plots/lock_transient.py` from that run's folder. The locked trace is the bench's 32-cycle lock test.

### CPU time

All figures are CPU time of one thread from the same run.

| Bench | tt | slow | fast |
|---|---|---|---|
| ring, one ngspice run | 71.4 min | 64.1 min | 77.0 min |
| loop, fit runs | 22.8 min | 18.9 min | 28.1 min |
| loop, settling run (model) | 5.4 s | 4.8 s | 7.1 s |
| loop, alignment and ten-cycle runs | not started (transistor count) | not started | not started |
| model, fit, cold starts, noise, transfer, ramps and steps | 39.0 min | 37.0 min | 38.6 min |
| logic | about 6 min | | |
| reset | under 1 s | | |

These are CPU times of one thread from the clean-clone run, on a machine that for its first hour also ran the one-off fast loop run and a patched model bench, so they are 20 to 40 % above those of a machine running CI alone (the ring bench took 45.5 and 51.6 minutes at tt and fast at commit 45f5706 on a lighter load). The ring bench is over the 60 CPU-minute limit a run at every corner here (listed). The planted faults rerun their benches: the model bench at every corner for the fine-reference fault, the logic bench once and the reset bench once.

The clean-clone run took 121.4 minutes of wall time and 531.5 core-minutes on 8 cores and ended in SIGNOFF OPEN (exit 0), with all three planted faults caught. Its spec stage took 89.7 minutes, led by the ring bench at tt and fast, and its fault stage 30.6 minutes. That is over CI's 120 minutes, because for its first hour the machine also ran the one-off fast loop run and a patched model bench. The landing CI of the previous stop took 97.7 minutes.

## Running it

The project needs the `signoff` command, which is installed on the machine and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

It also needs the tools of the machine on PATH: ngspice 45 with vlnggen and XSPICE, Verilator, Icarus Verilog, Yosys with read_slang, OpenVAF, and the IHP SG13G2 PDK under `$PDK_ROOT`, without which every script stops. Python packages come from `requirements.txt`, which `.ci/run` installs into a virtual environment of the project's own (`build/venv`), because a Debian Python refuses pip installs into the system.

The main command is `make cold-start`. It builds the logic and the ring model and runs a cold start of the loop model at typical, N = 8, from the ring table of a recorded model-bench run (`tests/cases/model_tt.json`), and draws `plots/cold_start.png` (state, band, fine, phase error and locked against time) in about 10 CPU-seconds.

`make check` builds everything, runs the unit tests and the RTL testbench, then `signoff run signoff/cayfab.toml` whole with one job more than the machine has cores, and prints the pending list. `.ci/run` installs the system packages, calls it and prints the CPU time of all its children in core-minutes and its own wall time. A machine of 2 cores cannot finish it within CI's 120 minutes.

Benches at one corner (`CORNER=slow` or `fast` for the others): `make ring`, `make drift`, `make model-bench`, `make loop` (the loop bench, which draws `plots/lock_transient.png` from its settling run), and `make logic-bench` and `make reset`, which have no corner. `make noise` runs the ring's noise budget, `make phase-noise` runs it and draws its plot, `make plots` redraws the plots, and `make crossings` runs the drift and dac benches at the corners of `crossings/crossings.toml`, outside CI. The phases, ratio and divider decks of the first landing are not in the sign-off configuration, so their make targets do not run until they come back with the drawn interpolator block. `make logic`, `make model`, `make unit` and `make rtl-test` build and test the parts.

## Lock

The loop bench declares the loop `locked` when, over the last 32 reference cycles of its settling run, the ring makes exactly N cycles per reference cycle, the detector gives between 8 and 24 early decisions, and the phase error between the rising edges of the reference and the divided clock stays within 100 ps. The whole transistor loop needs more than 30 minutes a corner for such a run, so the loop bench splits it as the specification allows:

1. Fit. The transistor ring, with its bias, DACs and every load it has in the loop (the interpolator blocks, the divider and the combiner with its 100 fF outputs), is run at the corner with its codes tied. Two band-end runs, each stopped at the ring's sixth rising edge, pick the band. Two fine runs give the fine gain, and a third at the predicted code gives the lock code. Every run sees the supply drop of the whole loop through the 0.5 Ω source.
2. Settling run. The loop model, fitted to those runs with its band through the run nearest the lock code, starts through the preset path at that code with a 200 ps phase error and runs 320 reference cycles. It gives `settle_ns` and the 32-cycle lock test.
3. Alignment run. The transistor run's own start, combiner and all, up to its second divided edge. It gives the first divided edge, the ring's walk over the next reference period, and the reference buffer's delay on the edge that releases the divider. The transistor run's reference edges are aimed from them, so that the walk carries the phase error through zero near the middle of the ten cycles.
4. Transistor run. Every analog block on transistors, with the logic through d_cosim. The logic drives the DACs, divider and combiner through the kit's port buffers (sg13g2_buf_1, 10 fF of route each), and its register port receives band_override, fine_preset, a ratio write and ctrl.enable from a digital source. The DAC inputs take the preset codes from the start until the rising edge after the fine load, by which the logic drives the same codes, so the run starts from DACs and bias settled at those codes as the chip's 1.28 µs bias state leaves them. Every reference edge up to the divider's release comes 2 ns apart, so the logic's 32-cycle bias state holds the ring for 64 ns. The logic then releases the ring, releases the divider two edges later and closes the loop on the second divided edge, so the interpolators' delay settles for a reference period more. The three logic outputs that reset high (ring_rst, div_rst, comb_rst) also take the chip reset, because d_cosim holds every output at 0 until its first time step. Every one of the ten cycles must hold exactly N ring cycles per reference period and per divided period. The decisions must be of both kinds, split by one phase-error threshold, and fine must move with every change of decision and never against one.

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
- The second stage was built as separate parts that were then merged: the complete logic with its Icarus testbench, reset bench and logic bench; the temperature-compensated bias and its drift bench; the 14-bit fine DAC with the shared oscillator and phase-load subcircuits, the ring bench's new rows and the dac bench; the loop model, its fit from transistor runs and the model bench; the noise budget; and the loop bench on the new logic. Each part was run on its own at tt while it was built. The whole loop bench ran once at tt on the first 14-bit DAC before the second one landed, and did not lock (see the pending list). Slow and fast were first run in the clean-clone CI run that gives the results above.
- After the second landing four parts were again built side by side and merged: the ring bench's settling judgement on a fit of all eight phases, the sequencer's bias state with the codes loaded and the ring held, the model bench's operating point at slow and -40 °C by temperature continuation, and the bias with its start-up on a copy of the core current and larger gate areas for flicker. Each was run on its own at one or more corners, and the clean-clone run above is the first run of all of them together.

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
