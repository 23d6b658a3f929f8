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
             combiner (phase buffer, latch gate, pulse, toggle, output inverter) ─► clk_out[3:0], 100 fF each
```

Only rising edges of the phases are used. An output toggles on the rising edge of every phase in its sequence.

| Ratio code | Ratio | Phases | At 200 MHz |
|---|---|---|---|
| 1 | ×1 | P0 P6 | 200 MHz |
| 2 | ×3/2 | P0 P4 P8 | 300 MHz |
| 3 | ×2 | P0 P3 P6 P9 | 400 MHz |
| 4 | ×3 | P0 P2 P4 P6 P8 P10 | 600 MHz |

## Results

The figures below come from one whole `signoff run signoff/cayfab.toml` on a clean clone (`bash .ci/run` with an empty HOME at commit 54decc4, which ended in SIGNOFF OPEN). Every analog block is a hand-written schematic simulated in ngspice with the kit's models, junction areas from the kit's own defaults and estimated wire loads. Nothing is extracted yet.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ring_low, lowest ring frequency | at most 140 MHz | 79.9 MHz | 120.9 MHz | 60.7 MHz | ring bench, schematic |
| ring_high, highest ring frequency | at least 215 MHz | 326.2 MHz | 345.7 MHz | 311.1 MHz | ring bench, schematic |
| band_overlap, smallest overlap of adjacent bands | at least 20 % | 57.7 % | 42.1 % | 74.3 % | ring bench, schematic |
| lock_tt and lock, `locked` | 1 | 1 | 1 | 1 | loop bench: settling run (model) and transistor run (schematic) |
| settle_ns, 200 ps start to within 20 ps | (no limit) | 2118 ns | 2967 ns | 1742 ns | loop bench, settling run, model |
| dj_600, 600 MHz output, peak to peak | at most 40 ps | 89.5 ps (unmet) | 100.0 ps (unmet) | 96.9 ps (unmet) | loop bench, transistor run, schematic |
| spur_200, 25 MHz spur on the 200 MHz output | at most -35 dBc | -49.8 dBc | -52.1 dBc | -47.8 dBc | loop bench, transistor run, schematic |
| power, all four outputs running | at most 36 mW at tt | 3.26 mW | 2.71 mW | 4.06 mW (not judged) | loop bench, transistor run, schematic |

The ring bench, the loop's fit runs and its transistor run are schematic. The settling run is the model: the Verilog-A ring is fitted to the corner's transistor ring, the divider and detector are XSPICE. Rows with no figure here are on the pending list, with the reason.

Figures of the first-cut blocks from their own decks, schematic, no mismatch:

| Figure | Value | Deck |
|---|---|---|
| Interpolated phase spacing error, 12 phases | 1.42 % at tt 200 MHz, 1.36 % at tt 150 MHz, 2.16 % slow, 1.46 % fast (200 MHz) | `benches/phases.sp`, phases from sources |
| Combiner runts over six ratio changes | 0 at tt, slow and fast | `benches/ratio.sp`, phases from sources |
| Divider periods not equal to N, detector decisions wrong at ±5 and ±50 ps | 0 and 0 at tt, slow and fast | `benches/divider.sp` |

### Plots

- `plots/ring_tuning.png`: band by band from fine 0 to 4095, from `signoff sim signoff/cayfab.toml ring --corner tt` on the same circuits, schematic.
- `plots/lock_transient.png`: phase error, fine code and the 32-cycle lock test of the tt settling run (model) in the clean-clone run above.
- `plots/phase_noise.png`: phase noise of the free-running ring by source and its impulse sensitivity at tt, a model estimate from the schematic made by `python3 model/noise_budget.py --corner tt`, which picks band 10 (method and figures in `doc/noise_budget.rst`).

### CPU time

All figures are CPU time of one thread from the same run.

| Bench | tt | slow | fast |
|---|---|---|---|
| loop, whole bench | 49.8 min | 40.4 min | 62.9 min |
| loop, of which the ten-cycle transistor run | 44.3 min | 33.2 min | 57.2 min |
| ring | 11.4 min | 9.3 min | 11.9 min |

The whole CI run took about 188 core-minutes, of which the unit tests, the RTL test and the builds take under 2 minutes. Its wall time was 65 minutes on 8 cores, because signoff runs the six bench runs side by side. The loop bench's `minutes` is set to 90 for that reason.

## Running it

The project needs the `signoff` command, which is installed on the machine and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

It also needs the tools of the machine on PATH: ngspice 45 with vlnggen and XSPICE, Verilator, Icarus Verilog, OpenVAF, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages come from `requirements.txt`.

The main command is `make cold-start`. It builds the logic and the ring model and runs a cold start of the loop model at typical, N = 8, from the ring table of a recorded model-bench run (`tests/cases/model_tt.json`), and draws `plots/cold_start.png` (state, band, fine, phase error and locked against time) in about 10 CPU-seconds.

`make check` builds everything, runs the unit tests and the RTL testbench, then `signoff run signoff/cayfab.toml` whole, and prints the pending list. `.ci/run` installs the system packages, calls it and prints the CPU time of all its children in core-minutes and its own wall time. A machine of 2 cores cannot finish it within CI's 120 minutes.

Benches at one corner (`CORNER=slow` or `fast` for the others): `make ring`, `make drift`, `make model-bench`, `make loop` (the transistor loop, which also draws `plots/lock_transient.png`), and `make logic-bench` and `make reset`, which have no corner. `make noise` runs the ring's noise budget, `make plots` redraws the plots, and `make crossings` runs the drift and dac benches at the corners of `crossings/crossings.toml`, outside CI. The phases, ratio and divider decks of the first landing are not in the sign-off configuration, so their make targets do not run until they come back with the drawn interpolator block. `make logic`, `make model`, `make unit` and `make rtl-test` build and test the parts.

## Lock

The loop bench declares the loop `locked` when, over the last 32 reference cycles of its settling run, the ring makes exactly N cycles per reference cycle, the detector gives between 8 and 24 early decisions, and the phase error between the rising edges of the reference and the divided clock stays within 100 ps. The whole transistor loop needs more than 30 minutes a corner for such a run, so the loop bench splits it as the specification allows:

1. Fit. The transistor ring, with its bias, DACs and the loads it sees in the loop (interpolators and divider), is run at the corner with its codes tied. Two band-end runs pick the band. Two fine runs give the fine gain, and a third at the predicted code gives the lock code. The first runs the combiner, and its mean current loads the other two, so that all three see the supply drop that the whole loop causes through the 0.5 Ω source.
2. Alignment run. The transistor run's own start without the combiner, up to the first divided edge. The reference edges of the transistor run are moved so that the divided clock leads them by 12 ps.
3. Settling run. The loop model, fitted to those runs, starts through the preset path with a 200 ps phase error and runs 140 reference cycles. It gives `settle_ns` and the 32-cycle lock test.
4. Transistor run. Every analog block on transistors, with the logic through d_cosim. The logic drives the DACs, divider and combiner through the kit's port buffers (sg13g2_buf_1, 10 fF of route each), and its register port receives band_override, fine_preset, a ratio write and ctrl.enable from a digital source. The bias and DACs run from the start with the ring held, and the reference runs at 200 MHz until the preset codes load. The logic then releases the ring, loads the codes, releases the divider and the combiner, toggles req and enters the tracking gear. Every one of the ten cycles must hold exactly N ring cycles per reference period and per divided period, and every decision on a phase error above 5 ps must move fine against that error.

`locked` is 1 only when the settling run passes the lock test and the transistor run passes both of its checks.

The transistor run's other figures are taken over its last eight reference cycles:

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
