// Behavioural cayfab ring with its band DAC and both fine DAC paths, drifting with temperature and supply.

`include "constants.vams"
`include "disciplines.vams"

module ring(band0, band1, band2, band3, band4,
            int0, int1, int2, int3, int4, int5, int6,
            int7, int8, int9, int10, int11, int12, int13,
            prop0, prop1, prop2, prop3, prop4, prop5, prop6, prop7,
            vdd, tctl, fnoise, clk);

  input band0, band1, band2, band3, band4;
  input int0, int1, int2, int3, int4, int5, int6;
  input int7, int8, int9, int10, int11, int12, int13;
  input prop0, prop1, prop2, prop3, prop4, prop5, prop6, prop7;
  input vdd, tctl, fnoise;
  output clk;
  electrical band0, band1, band2, band3, band4;
  electrical int0, int1, int2, int3, int4, int5, int6;
  electrical int7, int8, int9, int10, int11, int12, int13;
  electrical prop0, prop1, prop2, prop3, prop4, prop5, prop6, prop7;
  electrical vdd, tctl, fnoise, clk;
  electrical phase;                                    // ring cycles, as volts

  // BAND TABLE
  // OpenVAF takes no array parameters, so the table is one parameter a band.
  parameter real f0 = 1e8 from (0:inf);
  parameter real f1 = 1.0625e8 from (0:inf);
  parameter real f2 = 1.125e8 from (0:inf);
  parameter real f3 = 1.1875e8 from (0:inf);
  parameter real f4 = 1.25e8 from (0:inf);
  parameter real f5 = 1.3125e8 from (0:inf);
  parameter real f6 = 1.375e8 from (0:inf);
  parameter real f7 = 1.4375e8 from (0:inf);
  parameter real f8 = 1.5e8 from (0:inf);
  parameter real f9 = 1.5625e8 from (0:inf);
  parameter real f10 = 1.625e8 from (0:inf);
  parameter real f11 = 1.6875e8 from (0:inf);
  parameter real f12 = 1.75e8 from (0:inf);
  parameter real f13 = 1.8125e8 from (0:inf);
  parameter real f14 = 1.875e8 from (0:inf);
  parameter real f15 = 1.9375e8 from (0:inf);
  parameter real f16 = 2e8 from (0:inf);
  parameter real f17 = 2.0625e8 from (0:inf);
  parameter real f18 = 2.125e8 from (0:inf);
  parameter real f19 = 2.1875e8 from (0:inf);
  parameter real f20 = 2.25e8 from (0:inf);
  parameter real f21 = 2.3125e8 from (0:inf);
  parameter real f22 = 2.375e8 from (0:inf);
  parameter real f23 = 2.4375e8 from (0:inf);
  parameter real f24 = 2.5e8 from (0:inf);
  parameter real f25 = 2.5625e8 from (0:inf);
  parameter real f26 = 2.625e8 from (0:inf);
  parameter real f27 = 2.6875e8 from (0:inf);
  parameter real f28 = 2.75e8 from (0:inf);
  parameter real f29 = 2.8125e8 from (0:inf);
  parameter real f30 = 2.875e8 from (0:inf);
  parameter real f31 = 2.9375e8 from (0:inf);

  // FINE GAIN A BAND, SHARE OF THE FREQUENCY PER LSB
  parameter real k0 = 1.4e-5 from [0:inf);
  parameter real k1 = 1.4e-5 from [0:inf);
  parameter real k2 = 1.4e-5 from [0:inf);
  parameter real k3 = 1.4e-5 from [0:inf);
  parameter real k4 = 1.4e-5 from [0:inf);
  parameter real k5 = 1.4e-5 from [0:inf);
  parameter real k6 = 1.4e-5 from [0:inf);
  parameter real k7 = 1.4e-5 from [0:inf);
  parameter real k8 = 1.4e-5 from [0:inf);
  parameter real k9 = 1.4e-5 from [0:inf);
  parameter real k10 = 1.4e-5 from [0:inf);
  parameter real k11 = 1.4e-5 from [0:inf);
  parameter real k12 = 1.4e-5 from [0:inf);
  parameter real k13 = 1.4e-5 from [0:inf);
  parameter real k14 = 1.4e-5 from [0:inf);
  parameter real k15 = 1.4e-5 from [0:inf);
  parameter real k16 = 1.4e-5 from [0:inf);
  parameter real k17 = 1.4e-5 from [0:inf);
  parameter real k18 = 1.4e-5 from [0:inf);
  parameter real k19 = 1.4e-5 from [0:inf);
  parameter real k20 = 1.4e-5 from [0:inf);
  parameter real k21 = 1.4e-5 from [0:inf);
  parameter real k22 = 1.4e-5 from [0:inf);
  parameter real k23 = 1.4e-5 from [0:inf);
  parameter real k24 = 1.4e-5 from [0:inf);
  parameter real k25 = 1.4e-5 from [0:inf);
  parameter real k26 = 1.4e-5 from [0:inf);
  parameter real k27 = 1.4e-5 from [0:inf);
  parameter real k28 = 1.4e-5 from [0:inf);
  parameter real k29 = 1.4e-5 from [0:inf);
  parameter real k30 = 1.4e-5 from [0:inf);
  parameter real k31 = 1.4e-5 from [0:inf);

  // FINE DAC TRANSFER, LSB
  // Offset and gain of each 256-code segment, weight of each low bit and of each proportional
  // cell. The gain scales the low bits and the proportional cells alike, because both reach
  // ictl through the output mirror, whose gain follows the code.
  parameter real o0 = 0.0;
  parameter real o1 = 0.0;
  parameter real o2 = 0.0;
  parameter real o3 = 0.0;
  parameter real o4 = 0.0;
  parameter real o5 = 0.0;
  parameter real o6 = 0.0;
  parameter real o7 = 0.0;
  parameter real o8 = 0.0;
  parameter real o9 = 0.0;
  parameter real o10 = 0.0;
  parameter real o11 = 0.0;
  parameter real o12 = 0.0;
  parameter real o13 = 0.0;
  parameter real o14 = 0.0;
  parameter real o15 = 0.0;
  parameter real o16 = 0.0;
  parameter real o17 = 0.0;
  parameter real o18 = 0.0;
  parameter real o19 = 0.0;
  parameter real o20 = 0.0;
  parameter real o21 = 0.0;
  parameter real o22 = 0.0;
  parameter real o23 = 0.0;
  parameter real o24 = 0.0;
  parameter real o25 = 0.0;
  parameter real o26 = 0.0;
  parameter real o27 = 0.0;
  parameter real o28 = 0.0;
  parameter real o29 = 0.0;
  parameter real o30 = 0.0;
  parameter real o31 = 0.0;
  parameter real o32 = 0.0;
  parameter real o33 = 0.0;
  parameter real o34 = 0.0;
  parameter real o35 = 0.0;
  parameter real o36 = 0.0;
  parameter real o37 = 0.0;
  parameter real o38 = 0.0;
  parameter real o39 = 0.0;
  parameter real o40 = 0.0;
  parameter real o41 = 0.0;
  parameter real o42 = 0.0;
  parameter real o43 = 0.0;
  parameter real o44 = 0.0;
  parameter real o45 = 0.0;
  parameter real o46 = 0.0;
  parameter real o47 = 0.0;
  parameter real o48 = 0.0;
  parameter real o49 = 0.0;
  parameter real o50 = 0.0;
  parameter real o51 = 0.0;
  parameter real o52 = 0.0;
  parameter real o53 = 0.0;
  parameter real o54 = 0.0;
  parameter real o55 = 0.0;
  parameter real o56 = 0.0;
  parameter real o57 = 0.0;
  parameter real o58 = 0.0;
  parameter real o59 = 0.0;
  parameter real o60 = 0.0;
  parameter real o61 = 0.0;
  parameter real o62 = 0.0;
  parameter real o63 = 0.0;
  parameter real a0 = 1.0 from (0:inf);
  parameter real a1 = 1.0 from (0:inf);
  parameter real a2 = 1.0 from (0:inf);
  parameter real a3 = 1.0 from (0:inf);
  parameter real a4 = 1.0 from (0:inf);
  parameter real a5 = 1.0 from (0:inf);
  parameter real a6 = 1.0 from (0:inf);
  parameter real a7 = 1.0 from (0:inf);
  parameter real a8 = 1.0 from (0:inf);
  parameter real a9 = 1.0 from (0:inf);
  parameter real a10 = 1.0 from (0:inf);
  parameter real a11 = 1.0 from (0:inf);
  parameter real a12 = 1.0 from (0:inf);
  parameter real a13 = 1.0 from (0:inf);
  parameter real a14 = 1.0 from (0:inf);
  parameter real a15 = 1.0 from (0:inf);
  parameter real a16 = 1.0 from (0:inf);
  parameter real a17 = 1.0 from (0:inf);
  parameter real a18 = 1.0 from (0:inf);
  parameter real a19 = 1.0 from (0:inf);
  parameter real a20 = 1.0 from (0:inf);
  parameter real a21 = 1.0 from (0:inf);
  parameter real a22 = 1.0 from (0:inf);
  parameter real a23 = 1.0 from (0:inf);
  parameter real a24 = 1.0 from (0:inf);
  parameter real a25 = 1.0 from (0:inf);
  parameter real a26 = 1.0 from (0:inf);
  parameter real a27 = 1.0 from (0:inf);
  parameter real a28 = 1.0 from (0:inf);
  parameter real a29 = 1.0 from (0:inf);
  parameter real a30 = 1.0 from (0:inf);
  parameter real a31 = 1.0 from (0:inf);
  parameter real a32 = 1.0 from (0:inf);
  parameter real a33 = 1.0 from (0:inf);
  parameter real a34 = 1.0 from (0:inf);
  parameter real a35 = 1.0 from (0:inf);
  parameter real a36 = 1.0 from (0:inf);
  parameter real a37 = 1.0 from (0:inf);
  parameter real a38 = 1.0 from (0:inf);
  parameter real a39 = 1.0 from (0:inf);
  parameter real a40 = 1.0 from (0:inf);
  parameter real a41 = 1.0 from (0:inf);
  parameter real a42 = 1.0 from (0:inf);
  parameter real a43 = 1.0 from (0:inf);
  parameter real a44 = 1.0 from (0:inf);
  parameter real a45 = 1.0 from (0:inf);
  parameter real a46 = 1.0 from (0:inf);
  parameter real a47 = 1.0 from (0:inf);
  parameter real a48 = 1.0 from (0:inf);
  parameter real a49 = 1.0 from (0:inf);
  parameter real a50 = 1.0 from (0:inf);
  parameter real a51 = 1.0 from (0:inf);
  parameter real a52 = 1.0 from (0:inf);
  parameter real a53 = 1.0 from (0:inf);
  parameter real a54 = 1.0 from (0:inf);
  parameter real a55 = 1.0 from (0:inf);
  parameter real a56 = 1.0 from (0:inf);
  parameter real a57 = 1.0 from (0:inf);
  parameter real a58 = 1.0 from (0:inf);
  parameter real a59 = 1.0 from (0:inf);
  parameter real a60 = 1.0 from (0:inf);
  parameter real a61 = 1.0 from (0:inf);
  parameter real a62 = 1.0 from (0:inf);
  parameter real a63 = 1.0 from (0:inf);
  parameter real w0 = 1.0;
  parameter real w1 = 2.0;
  parameter real w2 = 4.0;
  parameter real w3 = 8.0;
  parameter real w4 = 16.0;
  parameter real w5 = 32.0;
  parameter real w6 = 64.0;
  parameter real w7 = 128.0;
  parameter real p0 = 1.0;
  parameter real p1 = 2.0;
  parameter real p2 = 4.0;
  parameter real p3 = 8.0;
  parameter real p4 = 16.0;
  parameter real p5 = 32.0;
  parameter real p6 = 64.0;
  parameter real p7 = 128.0;

  // DRIFT
  parameter real tc1 = 0.0;                            // per K about 27 C
  parameter real tc2 = 0.0;                            // per K^2
  parameter real ttable = 27.0;                        // temperature of the table, C
  parameter real kv1 = 0.0;                            // per V about vtable
  parameter real kv2 = 0.0;                            // per V^2
  parameter real vtable = 1.2 from (0:inf);            // supply of the table

  // CLOCK
  parameter real tedge = 50e-12 from (0:inf);          // 10 to 90 %
  parameter real phase0 = 0.5;                         // cycles at time 0
  parameter real vlogic = 1.2 from (0:inf);            // code and clock high level
  parameter real cphase = 1e-12 from (0:inf);
  parameter real tresolution = 0.1e-12 from (0:inf);  // step past each mid-level crossing
  parameter real fmin = 1e3 from (0:inf);
  parameter real tcode = 4e-12 from (0:inf);           // step bound while a code input moves

  real b0, b1, b2, b3, b4;
  real q0, q1, q2, q3, r0, r1, r2, r3, r4, r5, r6, r7;
  real s8, s9, s10, s11, s12, s13, g0, g1, g2, g3, g4, g5, g6, g7;
  real h0, h1, h2, h3, h4, h5, h6, h7, gain, weighted;
  real fband, kfine, fine, dt, dtable, dv, drift, freq, sharpness, cycles, to_crossing;
  real moving, step;

  // A code input counts in proportion to its voltage, so the frequency moves linearly
  // along a bridge's ramp and the trapezoidal phase integral between the ramp's ends is
  // exact. A sharp threshold inside a long step gave phase errors of several ps.
  analog function real level;
    input v, vhigh;
    real v, vhigh;
    begin
      level = min(max(v / vhigh, 0.0), 1.0);
    end
  endfunction

  // Eight values weighted by the products of three bit levels, c the highest
  analog function real blend;
    input v0, v1, v2, v3, v4, v5, v6, v7, a, b, c;
    real v0, v1, v2, v3, v4, v5, v6, v7, a, b, c;
    begin
      blend = (1.0 - c) * ((1.0 - b) * ((1.0 - a) * v0 + a * v1) + b * ((1.0 - a) * v2 + a * v3))
            + c * ((1.0 - b) * ((1.0 - a) * v4 + a * v5) + b * ((1.0 - a) * v6 + a * v7));
    end
  endfunction

  analog function real ramping;
    input v, vhigh;
    real v, vhigh;
    begin
      ramping = (v > 0.01 * vhigh && v < 0.99 * vhigh) ? 1.0 : 0.0;
    end
  endfunction

  analog begin
    // BAND WEIGHTS
    // Each band gets the product of its bit levels, so a code edge blends two entries.
    b0 = level(V(band0), vlogic);
    b1 = level(V(band1), vlogic);
    b2 = level(V(band2), vlogic);
    b3 = level(V(band3), vlogic);
    b4 = level(V(band4), vlogic);
    q0 = (1.0 - b1) * (1.0 - b0);
    q1 = (1.0 - b1) * b0;
    q2 = b1 * (1.0 - b0);
    q3 = b1 * b0;
    r0 = (1.0 - b4) * (1.0 - b3) * (1.0 - b2);
    r1 = (1.0 - b4) * (1.0 - b3) * b2;
    r2 = (1.0 - b4) * b3 * (1.0 - b2);
    r3 = (1.0 - b4) * b3 * b2;
    r4 = b4 * (1.0 - b3) * (1.0 - b2);
    r5 = b4 * (1.0 - b3) * b2;
    r6 = b4 * b3 * (1.0 - b2);
    r7 = b4 * b3 * b2;

    fband = r0 * (q0 * f0 + q1 * f1 + q2 * f2 + q3 * f3)
          + r1 * (q0 * f4 + q1 * f5 + q2 * f6 + q3 * f7)
          + r2 * (q0 * f8 + q1 * f9 + q2 * f10 + q3 * f11)
          + r3 * (q0 * f12 + q1 * f13 + q2 * f14 + q3 * f15)
          + r4 * (q0 * f16 + q1 * f17 + q2 * f18 + q3 * f19)
          + r5 * (q0 * f20 + q1 * f21 + q2 * f22 + q3 * f23)
          + r6 * (q0 * f24 + q1 * f25 + q2 * f26 + q3 * f27)
          + r7 * (q0 * f28 + q1 * f29 + q2 * f30 + q3 * f31);

    kfine = r0 * (q0 * k0 + q1 * k1 + q2 * k2 + q3 * k3)
          + r1 * (q0 * k4 + q1 * k5 + q2 * k6 + q3 * k7)
          + r2 * (q0 * k8 + q1 * k9 + q2 * k10 + q3 * k11)
          + r3 * (q0 * k12 + q1 * k13 + q2 * k14 + q3 * k15)
          + r4 * (q0 * k16 + q1 * k17 + q2 * k18 + q3 * k19)
          + r5 * (q0 * k20 + q1 * k21 + q2 * k22 + q3 * k23)
          + r6 * (q0 * k24 + q1 * k25 + q2 * k26 + q3 * k27)
          + r7 * (q0 * k28 + q1 * k29 + q2 * k30 + q3 * k31);

    // FINE CODE
    // The segment's offset and gain are blended by the levels of int8 to int13, as the bands
    // are, and the low bits and proportional cells count with their own weights times the gain.
    s8 = level(V(int8), vlogic);
    s9 = level(V(int9), vlogic);
    s10 = level(V(int10), vlogic);
    s11 = level(V(int11), vlogic);
    s12 = level(V(int12), vlogic);
    s13 = level(V(int13), vlogic);
    fine = 256.0 * s8 + 512.0 * s9 + 1024.0 * s10 + 2048.0 * s11 + 4096.0 * s12 + 8192.0 * s13;
    // OpenVAF evaluates an analog function call nested in another's arguments wrongly, so
    // each group of eight segments is blended into its own variable first.
    g0 = blend(o0, o1, o2, o3, o4, o5, o6, o7, s8, s9, s10);
    g1 = blend(o8, o9, o10, o11, o12, o13, o14, o15, s8, s9, s10);
    g2 = blend(o16, o17, o18, o19, o20, o21, o22, o23, s8, s9, s10);
    g3 = blend(o24, o25, o26, o27, o28, o29, o30, o31, s8, s9, s10);
    g4 = blend(o32, o33, o34, o35, o36, o37, o38, o39, s8, s9, s10);
    g5 = blend(o40, o41, o42, o43, o44, o45, o46, o47, s8, s9, s10);
    g6 = blend(o48, o49, o50, o51, o52, o53, o54, o55, s8, s9, s10);
    g7 = blend(o56, o57, o58, o59, o60, o61, o62, o63, s8, s9, s10);
    fine = fine + blend(g0, g1, g2, g3, g4, g5, g6, g7, s11, s12, s13);
    h0 = blend(a0, a1, a2, a3, a4, a5, a6, a7, s8, s9, s10);
    h1 = blend(a8, a9, a10, a11, a12, a13, a14, a15, s8, s9, s10);
    h2 = blend(a16, a17, a18, a19, a20, a21, a22, a23, s8, s9, s10);
    h3 = blend(a24, a25, a26, a27, a28, a29, a30, a31, s8, s9, s10);
    h4 = blend(a32, a33, a34, a35, a36, a37, a38, a39, s8, s9, s10);
    h5 = blend(a40, a41, a42, a43, a44, a45, a46, a47, s8, s9, s10);
    h6 = blend(a48, a49, a50, a51, a52, a53, a54, a55, s8, s9, s10);
    h7 = blend(a56, a57, a58, a59, a60, a61, a62, a63, s8, s9, s10);
    gain = blend(h0, h1, h2, h3, h4, h5, h6, h7, s11, s12, s13);
    weighted = w0 * level(V(int0), vlogic);
    weighted = weighted + w1 * level(V(int1), vlogic);
    weighted = weighted + w2 * level(V(int2), vlogic);
    weighted = weighted + w3 * level(V(int3), vlogic);
    weighted = weighted + w4 * level(V(int4), vlogic);
    weighted = weighted + w5 * level(V(int5), vlogic);
    weighted = weighted + w6 * level(V(int6), vlogic);
    weighted = weighted + w7 * level(V(int7), vlogic);
    weighted = weighted + p0 * level(V(prop0), vlogic);
    weighted = weighted + p1 * level(V(prop1), vlogic);
    weighted = weighted + p2 * level(V(prop2), vlogic);
    weighted = weighted + p3 * level(V(prop3), vlogic);
    weighted = weighted + p4 * level(V(prop4), vlogic);
    weighted = weighted + p5 * level(V(prop5), vlogic);
    weighted = weighted + p6 * level(V(prop6), vlogic);
    weighted = weighted + p7 * level(V(prop7), vlogic);
    fine = fine + gain * weighted;

    // CODE RAMPS
    // The bridges set no breakpoint at the end of a ramp, so a step that ran far past it
    // would integrate the frequency change wrongly. Steps stay short while a code moves.
    moving = 0.0;
    moving = moving + ramping(V(band0), vlogic);
    moving = moving + ramping(V(band1), vlogic);
    moving = moving + ramping(V(band2), vlogic);
    moving = moving + ramping(V(band3), vlogic);
    moving = moving + ramping(V(band4), vlogic);
    moving = moving + ramping(V(int0), vlogic);
    moving = moving + ramping(V(int1), vlogic);
    moving = moving + ramping(V(int2), vlogic);
    moving = moving + ramping(V(int3), vlogic);
    moving = moving + ramping(V(int4), vlogic);
    moving = moving + ramping(V(int5), vlogic);
    moving = moving + ramping(V(int6), vlogic);
    moving = moving + ramping(V(int7), vlogic);
    moving = moving + ramping(V(int8), vlogic);
    moving = moving + ramping(V(int9), vlogic);
    moving = moving + ramping(V(int10), vlogic);
    moving = moving + ramping(V(int11), vlogic);
    moving = moving + ramping(V(int12), vlogic);
    moving = moving + ramping(V(int13), vlogic);
    moving = moving + ramping(V(prop0), vlogic);
    moving = moving + ramping(V(prop1), vlogic);
    moving = moving + ramping(V(prop2), vlogic);
    moving = moving + ramping(V(prop3), vlogic);
    moving = moving + ramping(V(prop4), vlogic);
    moving = moving + ramping(V(prop5), vlogic);
    moving = moving + ramping(V(prop6), vlogic);
    moving = moving + ramping(V(prop7), vlogic);

    // FREQUENCY AND PHASE
    dt = V(tctl) - 27.0;
    dtable = ttable - 27.0;
    dv = V(vdd) - vtable;
    drift = (1.0 + tc1 * dt + tc2 * dt * dt) / (1.0 + tc1 * dtable + tc2 * dtable * dtable)
          * (1.0 + kv1 * dv + kv2 * dv * dv);
    freq = max(fband * (1.0 + kfine * (fine - 8192.0)) * drift * (1.0 + V(fnoise)), fmin);
    I(phase) <+ cphase * ddt(V(phase)) - cphase * freq;

    // CLOCK
    // The tanh gain follows the frequency so that the edge time stays at tedge.
    cycles = V(phase) + phase0;
    sharpness = 0.35 / (freq * tedge);
    V(clk) <+ 0.5 * vlogic * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * cycles)));

    // EDGE TIMING
    // A threshold bridge only sees a crossing at the next time point, so the step is
    // bounded to land just past every mid-level crossing of clk.
    to_crossing = (floor(2.0 * cycles) + 1.0) / 2.0 - cycles;
    step = to_crossing / freq + tresolution;
    if (moving > 0.0)
      step = min(step, tcode);
    $bound_step(step);
  end

endmodule
