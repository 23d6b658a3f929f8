// Behavioural model of the cayfab ring oscillator with its band and fine DACs.

`include "constants.vams"
`include "disciplines.vams"

module ring(band0, band1, band2, band3, band4,
            fine0, fine1, fine2, fine3, fine4, fine5,
            fine6, fine7, fine8, fine9, fine10, fine11, clk);

  input band0, band1, band2, band3, band4;
  input fine0, fine1, fine2, fine3, fine4, fine5;
  input fine6, fine7, fine8, fine9, fine10, fine11;
  output clk;
  electrical band0, band1, band2, band3, band4;
  electrical fine0, fine1, fine2, fine3, fine4, fine5;
  electrical fine6, fine7, fine8, fine9, fine10, fine11;
  electrical clk;
  electrical phase;                                      // ring cycles, as volts

  parameter real f0 = 100e6 from (0:inf);                // band 0, fine 2048
  parameter real kband = 0.0625 from [0:inf);            // per band step
  parameter real kfine = 3.4e-5 from [0:inf);            // per fine LSB
  parameter real tedge = 50e-12 from (0:inf);            // 10 to 90 %
  parameter real phase0 = 0.5;                           // cycles at time 0
  parameter real vdd = 1.2 from (0:inf);
  parameter real vsmooth = 0.02 from (0:inf);
  parameter real cphase = 1e-12 from (0:inf);
  parameter real tresolution = 0.1e-12 from (0:inf);     // step past each mid-level crossing

  real band, fine, freq, sharpness, cycles, to_crossing;

  analog function real level;
    input v, vdd, vsmooth;
    real v, vdd, vsmooth;
    begin
      level = 0.5 * (1.0 + tanh((v - 0.5 * vdd) / vsmooth));
    end
  endfunction

  analog begin
    // CODES
    band = level(V(band0), vdd, vsmooth) + 2.0 * level(V(band1), vdd, vsmooth)
         + 4.0 * level(V(band2), vdd, vsmooth) + 8.0 * level(V(band3), vdd, vsmooth)
         + 16.0 * level(V(band4), vdd, vsmooth);
    fine = level(V(fine0), vdd, vsmooth) + 2.0 * level(V(fine1), vdd, vsmooth)
         + 4.0 * level(V(fine2), vdd, vsmooth) + 8.0 * level(V(fine3), vdd, vsmooth)
         + 16.0 * level(V(fine4), vdd, vsmooth) + 32.0 * level(V(fine5), vdd, vsmooth)
         + 64.0 * level(V(fine6), vdd, vsmooth) + 128.0 * level(V(fine7), vdd, vsmooth)
         + 256.0 * level(V(fine8), vdd, vsmooth) + 512.0 * level(V(fine9), vdd, vsmooth)
         + 1024.0 * level(V(fine10), vdd, vsmooth) + 2048.0 * level(V(fine11), vdd, vsmooth);

    // FREQUENCY AND PHASE
    freq = f0 * (1.0 + kband * band) * (1.0 + kfine * (fine - 2048.0));
    I(phase) <+ cphase * ddt(V(phase)) - cphase * freq;

    // CLOCK
    // The tanh gain follows the frequency so that the edge time stays at tedge.
    cycles = V(phase) + phase0;
    sharpness = 0.35 / (freq * tedge);
    V(clk) <+ 0.5 * vdd * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * cycles)));

    // EDGE TIMING
    // A threshold bridge only sees a crossing at the next time point, so the step is
    // bounded to land just past every mid-level crossing of clk.
    to_crossing = (floor(2.0 * cycles) + 1.0) / 2.0 - cycles;
    $bound_step(to_crossing / freq + tresolution);
  end

endmodule
