# Logic

`cayfab_ctrl` starts the PLL from cold, calibrates the ring, runs the gear-shifted PI filter and watches lock. Almost all of it is clocked by the 25 MHz reference (`clk_ref`). Three small parts run on the loop's own clocks:

- a count Q of divided-clock cycles, clocked by `div`,
- the register that captures {Q, R} on one ring edge, with R the divider state, and the slip detector, both clocked by `clk_ring`,
- the reference watchdog, clocked by `div`.

Every crossing goes through a named module: `cayfab_sync` (two flops), `cayfab_reset_sync` and `cayfab_handshake` (toggle request and acknowledge that freezes the captured word until it is read).

| File | Module |
|---|---|
| cayfab_ctrl.sv | Top level, gain selection, reset and status wiring |
| cayfab_regs.sv | Register port and `req` |
| cayfab_sequencer.sv | Start-up sequencer, band and fine searches, gear shifts, lock and loss of lock |
| cayfab_quotient.sv | Sequential divider for the measured fine gain |
| cayfab_counter.sv | Q counter, {Q, R} capture and the ring-cycle count between captures |
| cayfab_pi_filter.sv | PI filter on the falling reference edge |
| cayfab_lock_detect.sv | 32-decision windows and runs of one sign |
| cayfab_slip_detect.sv | Divider phase at every reference edge while locked |
| cayfab_watchdog.sv | `ref_lost` |
| cayfab_handshake.sv, cayfab_sync.sv, cayfab_reset_sync.sv | Clock-domain crossings |
| cayfab_cosim.sv | Wrapper for ngspice d_cosim |

## Register port

The port is in the reference clock domain. `reg_addr` and `reg_wdata` are set up before a rising `clk_ref` edge with `reg_write` high for that one edge. `reg_rdata` shows the register at `reg_addr` without a clock.

| Addr | Register | Fields | Reset |
|---|---|---|---|
| 0x0 | ctrl | [0] enable, [1] relock (write 1 to rerun both searches, reads 0) | 0 |
| 0x1 | n_sel | [3:0] N of 6, 7 or 8; other values are ignored | 8 |
| 0x2 | ratio0 | [2:0] 0 off, 1 ×1, 2 ×3/2, 3 ×2, 4 ×3 | 1 |
| 0x3 | ratio1 | as ratio0 | 2 |
| 0x4 | ratio2 | as ratio0 | 3 |
| 0x5 | ratio3 | as ratio0 | 4 |
| 0x6 | kp_acquire | [7:0] LSB | 192 |
| 0x7 | ki_acquire | [11:0] 1/64 LSB | 384 |
| 0x8 | kp_middle | [7:0] | 24 |
| 0x9 | ki_middle | [11:0] | 48 |
| 0xA | kp_track | [7:0] | 3 |
| 0xB | ki_track | [11:0] | 3 |
| 0xC | band_override | [5] enable, [4:0] band | 0 |
| 0xD | fine_preset | [15] enable, [13:0] fine | 0 |
| 0xE | status | [0] locked, [1] cal_fail, [2] ref_lost, [3] slip, [8:4] band, [12:9] state, [14:13] gear | read only |
| 0xF | status_fine | [13:0] fine | read only |

Writing 1 to enable from 0 starts the sequence below, and writing 0 stops everything and holds the ring in reset. A write to n_sel with a valid N, or relock while enabled, switches the outputs off and reruns both searches. slip and ref_lost in the status register are sticky and are cleared by any write to 0xE. cal_fail stays until the next start. Gain writes take effect at once, and a band_override or fine_preset write takes effect at the next start.

A write to any ratio register updates its select at once and toggles `req` one cycle after the last of a run of ratio writes, so the combiner never loads a select that is still changing. `req` also toggles one cycle after the outputs are switched on, because the combiner clears its selects while `comb_rst` is high and loads them only on a change of `req`.

## Start-up sequence

| Code | State | bias_en | ring_rst | div_rst | Length in reference cycles |
|---|---|---|---|---|---|
| 0 | off | 0 | 1 | 1 | until enable |
| 1 | bias | 1 | 1 | 1 | 32 |
| 2 | reset | 1 | 0 | 1 | 4 |
| 3 | band search | 1 | 0 | 0 | 5 windows of 8 + 4, 60 in all (72 when it ends at band 0) |
| 4 | fine search | 1 | 0 | 0 | windows of 16, 32 and 64, each + 4, 124 in all, + 21 for each gain measurement and 68 for a second 64-cycle window |
| 5 | acquisition gear | 1 | 0 | 1 for one cycle | 3, then at least 32 |
| 6 | middle gear | 1 | 0 | 0 | at least 32 |
| 7 | tracking gear | 1 | 0 | 0 | lock after at least 32 |
| 8 | recount after a slip | 1 | 0 | 0 | 36 |
| 9 | calibration failed | 1 | 0 | 0 | until a new start |

Every start holds the ring in the bias state with its first codes on the DACs, so the fine DAC's references have settled when the ring is released. The searches start at band 16 (or the band override) and fine 8192. With band_override and fine_preset both enabled, the preset codes are loaded at the enable, the ring is released after the 32 bias cycles, the divider and the outputs two cycles later, and the tracking gear starts two cycles after that.

`comb_rst` is high from the start until lock is first declared, and goes high again on a rail, a failed calibration, an n_sel write or a relock. A loss of lock by decisions, a slip or a stopped reference leaves the outputs running. On the testbench's behavioural ring (bands 5.5 % of band 0 apart, 2.3e-5 of the frequency a fine LSB) a cold start locks 19.7 µs, 16.6 µs and 18.2 µs after enable at N of 6, 7 and 8 (`make rtl-test`). The lock_time row is judged on the model, not on this testbench.

### Counting windows

A window is opened and closed by a capture request at a reference edge. The request toggle is synchronised into the ring domain, {Q, R} is captured on one ring edge and frozen, and the acknowledge returns through two reference flops. The ring cycles in a window are N·ΔQ + ΔR, with ΔQ taken modulo 2^10. Both ends see the same synchroniser delay, so the count is exact to one ring cycle. A window whose capture does not return within 16 cycles counts as zero, so a stopped ring ends at band 31 and fails.

### Band search

The search is binary on band[4:0], from band 16, with 8-cycle windows. A bit is kept when N·Q + R is at most N·8. Calibration fails when band 31 still counts more than one cycle slow, or when the search ends at band 0 and one more window there counts more than one cycle fast. With band_override enabled the band search is skipped.

### Fine search

Fine starts at 8192 and is corrected in proportion to the counted error after windows of 16, 32 and 64 cycles. The error e of a window is scaled to counts per 64 cycles (r), and fine moves by r times a gain in LSB per count. The first correction takes the gain from the table:

    fine -= e · gain[band] · 512 / (N · window)

with 256/N rounded to 43, 37 and 32. `gain[band]` is the FINE_GAIN parameter of `cayfab_ctrl`, one byte a band, in fine LSB per count of a 64-cycle window at N = 8, which is 1 / (512 · LSB share). It is set at synthesis from the ring bench's fine span of each band at the typical corner. Every band defaults to 86, an LSB share of 2.27e-5, the geometric middle of the expected 1.5e-5 to 3.4e-5.

Because the LSB differs by up to two times between corners, the search then measures the gain. From the 32-cycle window on, when the last correction moved r by at least 16 counts (8 between two 64-cycle windows), the gain becomes that correction divided by the change of r, held within a factor of two of the table. `cayfab_quotient` divides in 20 cycles. On the testbench's ring the search locks with an LSB from 0.5 to 1.9 times the table's.

The 64-cycle window corrects fine too, and the acquisition gear starts when it is at most four counts off. Otherwise the correction is followed by one more 64-cycle window, and calibration fails when that one is also more than four counts off.

### Loop gears

Entering the acquisition gear restarts the divider: `div_rst` is high for one cycle and released on a reference edge, so the first divided edge lands within one ring period of the reference. The integrator is preloaded with the fine code plus half an LSB, and the loop closes two cycles later. A gear shifts down once the integer part of the integrator has stayed within a range smaller than the next gear's Kp for 32 cycles. The window starts again whenever the range reaches that Kp.

The PI filter registers on the falling reference edge, 20 ns after the detector's decision, so fine never switches while the detector resolves. The integrator has 14 integer and 6 fractional bits. Both the integrator sum and its sum with Kp saturate at 0 and at full scale and never wrap.

### Lock and loss of lock

In the loop gears the {Q, R} capture runs back to back, and its counts are summed over 64 to about 72 cycles, as the captures fall. Lock is declared in the tracking gear at the end of a 32-decision window with 8 to 24 early decisions when the last 64-cycle count is within one ring cycle.

Two checks run in every loop gear, locked or not:

| Check | Action |
|---|---|
| 64-cycle count more than one ring cycle off | The integrator is moved by the counted error and the acquisition gear restarts |
| 128 decisions of one sign | The acquisition gear restarts at the integrator's code |

The count is taken as a rate over 64 cycles and scaled by the fine gain that the fine search measured, or by the table's after a preset start. A restart of the acquisition gear also restarts the divider, so the phase error starts again within one ring period. Neither check switches the outputs off or reruns a search, and a failed count in lock sets the sticky slip bit.

We need both because the gears differ in how fast their integrators can move. The tracking gear's integrator slews by at most 3/64 LSB a reference cycle, the middle gear's by 0.75 and the acquisition gear's by 6, while the model's temperature ramp of 165 K in 40 µs asks for 1 to 6 LSB a cycle. A gear that falls behind slips cycles, and the decisions of a slipping loop say nothing about frequency. The count catches a drift that moves the phase by more than one ring cycle in 64 reference cycles. A gear that lags at its own slew, with the phase drifting more slowly than that, ends in a run of one sign instead.

Once locked, lock is also lost

- at an integrator rail (outputs off, both searches rerun),
- on a stopped reference (back to the acquisition gear once it returns, outputs running),
- on a phase slip (recount, outputs running).

A phase slip is a divider phase at the reference edge that has moved by two ring cycles or more since lock. It is checked in the ring domain. The reference is sampled by two ring flops, and at each of its rising edges the divider state is compared with the state captured at the first edge after lock. The ring-side flag clears the `locked` output at once, and the sequencer sees it three reference cycles later. It then holds fine, counts a 32-cycle window, corrects fine by the counted error as in the fine search and restarts the acquisition gear. On the testbench a 1.6 % frequency step in lock clears `locked` after 10 reference cycles.

The watchdog counts divided-clock cycles. After 8 of them without a reference edge it raises `ref_lost`, which clears the `locked` output at once, because a stopped reference also stops every flop that would clear it.

## Reset

`rst` is asynchronous and high to reset. Every flop is cleared at once, and the reference and ring domains release through `cayfab_reset_sync` on their second clock edge. The divided-clock flops share the reference-domain reset, because `div_rst` is high from reset until the band search and the divider is still when that reset is released. Every output is known while `rst` is high and from the release on.

The `reset` bench (`benches/reset.py`, Icarus) asserts `rst` between clock edges in each of the ten sequencer states, from power-up with every flop unknown, locked, in the preset path and with the ring stopped, and releases it between edges too. From 2 reference cycles after the release it samples all 70 output bits at both reference edges for 64 cycles and prints the number of bits that were ever unknown as `unknown_outputs`. It fails when a state is not reached or when no output was unknown before the first reset.

## Logic bench

The `logic` bench (`benches/logic.py`, row logic_bench) closes the logic's loops around the model of `model/loop_model.py`: the Verilog-A ring, the XSPICE divider and detector, and the logic through d_cosim. It checks every case itself and prints `failures`, each failed check by name and its CPU time.

The ring tables in `tests/cases/ring_tables/` are the tuning files of the ring bench at tt, slow and fast, each naming its run (the clean-clone CI run at commit 73962e3, on the present ring, bias and 14-bit DACs, schematic). The bench builds its own library with FINE_GAIN set from the tt table, as the table is set at synthesis, and the lock times it logs are not the lock_time row, which the model bench judges on the ring fitted at each corner with the wrapper's default FINE_GAIN. On these tables the bench gave 0 failures in 26 cases and 150 checks (`signoff sim signoff/cayfab.toml logic` at commit 3fc7393, 338.6 CPU-s).

| Case | Runs | Checks |
|---|---|---|
| Cold start | N of 6, 7 and 8 on each table, two starting phases | locked at the end and risen once, no cal_fail, outputs on, last 64-cycle count within one of 64·N |
| Window end across the divider wrap | eight starting phases, tt, N = 8 | locks, band within one of the target's |
| Unreachable target | tt table at 0.45 times its frequency | cal_fail, state 9, outputs off, never locked |
| Band override | tt, N = 8 | no band search, band held at the override, the cold-start checks |
| n_sel write while locked | preset start at N = 8, presets cleared, N = 7 written at cycle 232 | outputs off within two cycles, band search rerun, locked at N = 7 |
| Ratio write on each output | codes 4, 3, 1 and 0 on outputs 0 to 3 in lock | select taken, one req toggle after each write, select stable half a cycle before req, lock kept |
| Stopped reference | reference stopped at cycle 232 | ref_lost within 12 cycles, locked cleared |
| 200 ps step | reference 200 ps late at cycle 232 | lock and tracking gear kept, phase back within 30 ps |
| 1.6 % frequency step | ring 1.6 % slower at cycle 232 | locked cleared within ten reference cycles, slip shown, outputs running, relocked |

`signoff sim signoff/cayfab.toml logic -j 1` at commit cb7b198 (model) ran 26 cases and 150 checks with no failure in 353 CPU-seconds. On the tables above the cold starts locked 17.6 to 26.0 µs after enable, and the 1.6 % step cleared locked after 9 reference cycles. With the planted fault `tests/faults/slip_three_cycles.patch`, which makes the slip detector wait for three ring cycles, the same bench on a patched copy cleared locked after 17 cycles and printed one failure in 347 CPU-seconds.

## Loop design values

One fine LSB is taken as 1.5e-5 to 3.4e-5 of the ring frequency, which moves the edges by 0.6 to 1.4 ps per reference cycle. The gains were chosen with a cycle model of the loop (half a cycle of latency, no noise, lock code at several fractions of an LSB):

| Gear | Kp (LSB) | Ki (1/64 LSB) | Reason |
|---|---|---|---|
| Acquisition | 192 | 384 | Kp·LSB of 0.29 % at the smallest LSB holds phase against the fine search's residual of one count (0.26 % at N = 6) |
| Middle | 24 | 48 | One eighth of acquisition, with the same Ki/Kp of 1/32 |
| Tracking | 3 | 3 | Largest Kp whose limit cycle stays within 11 ps at the largest LSB |

In the tracking gear a 200 ps phase step gives runs of 41 to 75 decisions of one sign from the largest to the smallest LSB, well short of the 128 that drop lock, and the noiseless limit cycle is 4.7 to 10.6 ps peak to peak. Kp of 4 would give 13.3 ps, and Kp of 2 runs of up to 102.

## d_cosim wrapper

`cayfab_cosim` has one input vector and three output vectors, each checked at elaboration to be 32 bits or fewer, because the d_cosim shim of ngspice 45 reaches each bit through a shift of a 32-bit integer and bit 32 would alias bit 0. vlnggen orders the vectors as it likes, so decks take the pin order from the `inputs.h` and `outputs.h` that it writes, through `model/cosim_ports.py` (`ports` and `node_lists`). Within a vector d_cosim takes the most significant bit first.

| Vector | Bits from bit 0 |
|---|---|
| din (29) | clk_ref, rst, early, clk_ring, div, state[2:0], reg_write, reg_addr[3:0], reg_wdata[15:0] |
| ring_ctrl (21) | bias_en, ring_rst, band[4:0], fine[13:0] |
| clock_ctrl (17) | n[1:0] (N - 6), div_rst, comb_rst, req, sel0[2:0], sel1[2:0], sel2[2:0], sel3[2:0] |
| status (32) | reg_rdata[15:0], locked, cal_fail, ref_lost, slip, state[3:0], gear[1:0], six bits tied to 0 |

`rst` is the asynchronous chip reset, high to reset. `state[2:0]` in din is the divider state, and `state[3:0]` in status is the sequencer state, so `node_lists` takes `din.state[i]` and `status.state[i]` for them. In status, `locked` includes the ring and watchdog flags, `ref_lost` is the watchdog's live flag and `slip` is the sticky status bit.

`tests/test_cosim_walk.py` checks the pin order end to end. It replays one stimulus of register traffic, a synthetic ring and divider, a stopped ring, a stopped reference, a lock and a slip into `cayfab_ctrl` in Icarus and into the built library through d_cosim in ngspice, and compares every output bit by name at 2138 sample times. Every output bit toggles and no two bits carry the same sequence. All 38 bits of ring_ctrl and clock_ctrl, and 20 of the 26 live status bits, change alone in their vector at least once. cal_fail, state[3:2], gear and reg_rdata[14] only change together with other state bits.

## Build and tests

`make logic` builds `build/cayfab_cosim.so` with vlnggen. vlnggen names its library after the last argument that ends in `.v`, so the wrapper is linked into the build folder under that name. `make rtl-test` runs the Icarus testbench `tests/rtl/cayfab_ctrl_tb.sv` around a behavioural ring, divider and detector (`tests/rtl/plant.sv`) and prints the number of checks passed and failed. `make unit` runs the Python tests, the d_cosim walk among them. `make reset` and `make logic-bench` run the reset and logic benches through signoff.
