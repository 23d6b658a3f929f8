# cayfab

cayfab is a multi-rate fabric clock IP for the network-on-chip of a switch ASIC, in IHP SG13G2 with sg13_lv devices at 1.2 V (1.14 to 1.26 V, -40 to 125 °C). One bang-bang digital PLL locks a four-stage current-starved ring to N times a 25 MHz reference (N of 6, 7 or 8). Four delay-time-adjustment (DTA) interpolator blocks turn four ring phases into twelve phases 30° apart, and a phase combiner builds the fabric clocks at 1, 3/2, 2 and 3 times the ring, which gives 200, 300, 400 and 600 MHz at N = 8.

```
 ref_in ─► refbuf ─────────────┬───────────────► logic clock (25 MHz)
                               ▼
             ┌──────────► bbpd (StrongARM, clocked by div) ── early ──┐
             │                                                        ▼
          divider ◄── d0 ────────┐                       cayfab_ctrl (SystemVerilog)
         ÷6/7/8, state ──────────┼──► (searches, next stage)  PI filter, gears, registers
                                 │                         │ band[4:0] fine[11:0] sel req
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

RESULTS_TABLE

## Running it

The project needs the `signoff` command, which is installed on the machine and judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

It also needs the tools of the machine on PATH: ngspice 45 with vlnggen and XSPICE, Verilator, Icarus Verilog, OpenVAF, and the IHP SG13G2 PDK under `$PDK_ROOT`. Python packages come from `requirements.txt`.

Two commands do all the set-up and work on a fresh machine:

- `make loop` builds the logic and the behavioural ring, runs the loop bench at the typical corner and draws `plots/lock_transient.png`.
- `make check` builds everything, runs the unit tests, then `signoff run signoff/cayfab.toml` whole, and prints the pending list. `.ci/run` installs the system packages and calls it.

Other targets: `make ring` (the ring bench at one corner, `CORNER=slow` or `fast` for the others), `make plots`, `make phases`, `make ratio`, `make divider`, `make logic`, `make model`, `make unit`, `make rtl-test`.

## Lock

The loop bench declares the loop `locked` when, over the last 32 reference cycles of its settling run, the ring makes exactly N cycles per reference cycle, the detector gives between 8 and 24 early decisions, and the phase error between the rising edges of the reference and the divided clock stays within 100 ps. The whole transistor loop needs more than 30 minutes a corner for such a run, so the loop bench splits it as the specification allows:

1. Fit. The transistor ring, with its bias, DACs and the loads it sees in the loop (interpolators and divider), is run at the corner. Two band runs pick the band, two fine runs give the fine gain, and a third gives the lock code and the delay from ring release to the first divided edge.
2. Settling run. The loop with the Verilog-A ring fitted to those runs, XSPICE divider and detector, and the logic through d_cosim, starts in the tracking gear with a 200 ps phase error and runs 140 reference cycles. It gives `settle_ns` and the 32-cycle lock test.
3. Transistor run. Every analog block on transistors with the logic through d_cosim, started at the lock code with the divided clock aimed at a reference edge, for ten reference cycles. Every cycle must hold exactly N ring cycles per reference period and per divided period, and every decision on a phase error above 5 ps must move fine against that error. It gives `dj_600_ps`, `spur_200_dbc` and `power_mw` over its last eight reference cycles.

`locked` is 1 only when the settling run passes the lock test and the transistor run passes both of its checks.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks, the loop bench and the measurement code |
| `rtl/` | `cayfab_ctrl` and its d_cosim wrapper |
| `model/` | Verilog-A ring and the behavioural loop |
| `signoff/` | The locked limits, the configuration and the pending list |
| `tests/` | Unit tests, the RTL testbench, `tests/cases/` and `tests/fixtures/` |
| `doc/` | Design review and design failure notes |
| `plots/` | Plot scripts and their PNGs |
