# Logic

`cayfab_ctrl` holds the PI loop filter of the PLL and the reset, gear and register structure that the start-up sequencer, the searches and lock detection will fill. It is clocked by the 25 MHz reference. The filter registers on the falling edge, so fine never switches while the detector resolves, and the divider and combiner reset is released two reference cycles after the logic leaves reset. With `start_tracking` set, the logic loads the preset band, fine and n_sel and starts in the tracking gear, with the integrator preloaded at the preset fine plus half an LSB.

## Loop design values

The gains were chosen with a cycle-by-cycle model of the bang-bang loop (1.36 ps of edge movement a reference cycle for each fine LSB at N = 8, half a cycle of latency).

| Gear | Kp (LSB) | Ki (1/64 LSB) |
|---|---|---|
| Acquisition | 128 | 256 |
| Middle | 16 | 32 |
| Tracking | 2 | 2 |

In that model a 200 ps step in the tracking gear first crosses zero after 42 to 71 cycles, depending on where the lock code falls between two fine codes. The noiseless limit cycle is 3 to 7 ps peak to peak.

## d_cosim wrapper

`cayfab_cosim` has one input vector and one output vector, because vlnggen orders the ports as Verilator declares them. Both vectors must stay at 32 bits or fewer, because the ngspice 45 shim shifts a 32-bit integer to reach each bit and bit 32 and up alias bit 0 and up. That leaves req, gear and locked out of `dout` for now. d_cosim connects the first node of a vector list to the most significant bit.

| din bit | Signal |
|---|---|
| 0 | clk_ref |
| 1 | rst (high = reset) |
| 2 | early |
| 3 | start_tracking |
| 8..4 | preset band[4:0] |
| 20..9 | preset fine[11:0] |
| 24..21 | preset n_sel[3:0] (6, 7 or 8, others read as 8) |

| dout bit | Signal |
|---|---|
| 4..0 | band[4:0] |
| 16..5 | fine[11:0] |
| 18..17 | n[1:0] = N - 6 |
| 21..19 | sel0[2:0] |
| 24..22 | sel1[2:0] |
| 27..25 | sel2[2:0] |
| 30..28 | sel3[2:0] |
| 31 | block_rst (divider and combiner) |

## Build

vlnggen names its output after the last argument that ends in `.v`, so the wrapper is linked under that name in the build folder.

```
mkdir -p build/vlnggen
cd build/vlnggen
ln -sf ../../rtl/cayfab_cosim.sv cayfab_cosim.v
ngspice vlnggen -- --top-module cayfab_cosim ../../rtl/cayfab_ctrl.sv cayfab_cosim.v
cp cayfab_cosim.so ../cayfab_cosim.so
```
