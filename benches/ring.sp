ring oscillator band sweep with both fine ends, and a fine step at a middle band

.param band=0 code_a=0 code_b=16383 code_c=16383 tstep=1u tback=2u
.param release=0.2n

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* CONTROL INPUTS
* rst is high through the operating point, so every run starts from the same held ring
* with its bias, DACs and interpolator bias already settled.
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vn0 n0 0 0
vn1 n1 0 {vdd}
vdiv_rst div_rst 0 0

* FINE CODE
* Each bit moves from code_a to code_b at tstep and on to code_c at tback, with 100 ps edges
* behind a gate-sized source resistance.
.func fbit(code, weight) {vdd*(floor(code/weight)-2*floor(code/(2*weight)))}
vfine0 fine0_source 0 pwl(0 {fbit(code_a,1)} {tstep} {fbit(code_a,1)} {tstep+100p} {fbit(code_b,1)} {tback} {fbit(code_b,1)} {tback+100p} {fbit(code_c,1)})
vfine1 fine1_source 0 pwl(0 {fbit(code_a,2)} {tstep} {fbit(code_a,2)} {tstep+100p} {fbit(code_b,2)} {tback} {fbit(code_b,2)} {tback+100p} {fbit(code_c,2)})
vfine2 fine2_source 0 pwl(0 {fbit(code_a,4)} {tstep} {fbit(code_a,4)} {tstep+100p} {fbit(code_b,4)} {tback} {fbit(code_b,4)} {tback+100p} {fbit(code_c,4)})
vfine3 fine3_source 0 pwl(0 {fbit(code_a,8)} {tstep} {fbit(code_a,8)} {tstep+100p} {fbit(code_b,8)} {tback} {fbit(code_b,8)} {tback+100p} {fbit(code_c,8)})
vfine4 fine4_source 0 pwl(0 {fbit(code_a,16)} {tstep} {fbit(code_a,16)} {tstep+100p} {fbit(code_b,16)} {tback} {fbit(code_b,16)} {tback+100p} {fbit(code_c,16)})
vfine5 fine5_source 0 pwl(0 {fbit(code_a,32)} {tstep} {fbit(code_a,32)} {tstep+100p} {fbit(code_b,32)} {tback} {fbit(code_b,32)} {tback+100p} {fbit(code_c,32)})
vfine6 fine6_source 0 pwl(0 {fbit(code_a,64)} {tstep} {fbit(code_a,64)} {tstep+100p} {fbit(code_b,64)} {tback} {fbit(code_b,64)} {tback+100p} {fbit(code_c,64)})
vfine7 fine7_source 0 pwl(0 {fbit(code_a,128)} {tstep} {fbit(code_a,128)} {tstep+100p} {fbit(code_b,128)} {tback} {fbit(code_b,128)} {tback+100p} {fbit(code_c,128)})
vfine8 fine8_source 0 pwl(0 {fbit(code_a,256)} {tstep} {fbit(code_a,256)} {tstep+100p} {fbit(code_b,256)} {tback} {fbit(code_b,256)} {tback+100p} {fbit(code_c,256)})
vfine9 fine9_source 0 pwl(0 {fbit(code_a,512)} {tstep} {fbit(code_a,512)} {tstep+100p} {fbit(code_b,512)} {tback} {fbit(code_b,512)} {tback+100p} {fbit(code_c,512)})
vfine10 fine10_source 0 pwl(0 {fbit(code_a,1024)} {tstep} {fbit(code_a,1024)} {tstep+100p} {fbit(code_b,1024)} {tback} {fbit(code_b,1024)} {tback+100p} {fbit(code_c,1024)})
vfine11 fine11_source 0 pwl(0 {fbit(code_a,2048)} {tstep} {fbit(code_a,2048)} {tstep+100p} {fbit(code_b,2048)} {tback} {fbit(code_b,2048)} {tback+100p} {fbit(code_c,2048)})
vfine12 fine12_source 0 pwl(0 {fbit(code_a,4096)} {tstep} {fbit(code_a,4096)} {tstep+100p} {fbit(code_b,4096)} {tback} {fbit(code_b,4096)} {tback+100p} {fbit(code_c,4096)})
vfine13 fine13_source 0 pwl(0 {fbit(code_a,8192)} {tstep} {fbit(code_a,8192)} {tstep+100p} {fbit(code_b,8192)} {tback} {fbit(code_b,8192)} {tback+100p} {fbit(code_c,8192)})
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k
rfine6 fine6_source fine6 1k
rfine7 fine7_source fine7 1k
rfine8 fine8_source fine8 1k
rfine9 fine9_source fine9 1k
rfine10 fine10_source fine10 1k
rfine11 fine11_source fine11 1k
rfine12 fine12_source fine12 1k
rfine13 fine13_source fine13 1k

* OSCILLATOR AND ITS LOADS
.include $ROOT/circuits/oscillator.sp
.include $ROOT/circuits/phase_loads.sp
.include $ROOT/circuits/interp_block.sp
.include $ROOT/circuits/divider.sp
xosc en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 oscillator
xloads d0 d45 d90 d135 d180 d225 d270 d315 icopy n0 n1 div_rst div state0 state1 state2
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdd 0 phase_loads
cp0 p0 0 15f $ phase buffer input
cp1 p1 0 15f
cp2 p2 0 15f
cp3 p3 0 15f
cp4 p4 0 15f
cp5 p5 0 15f
cp6 p6 0 15f
cp7 p7 0 15f
cp8 p8 0 15f
cp9 p9 0 15f
cp10 p10 0 15f
cp11 p11 0 15f

.csparam supply_level = {vdd}
.options method=trap noopiter
.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
set comma = ","
* BAND SWEEP
* Each band end runs on its own from the held ring with its code settled in the operating
* point, because a full-scale step inside a run rings through the fine DAC's references for
* tens of ns. The post script judges the last 2.5 periods, which must start 14 ns or 2.2
* periods after the release, so the record runs three periods past that.
* The codes are set with alter rather than alterparam, which would need a reset and a new
* parse of the netlist for each of the 64 runs.
* The band ends run at trtol=20 with 60 steps a period and at most 100 ps a step, and record
* the ring's own stage nodes rather than the buffered phases. With the default trtol a quarter
* of the steps were rejected at 50 steps a period. On the buffered phases the sharp edges
* scattered the settling fit by up to 0.23 % (band 8 at 120 ps a step), and at 150 ps a step
* band 0 scattered it by 0.25 % even on the stage nodes. The step runs keep the default trtol,
* because their reset reloads the options.
option trtol=20
let guess = 14n
let period_low = 0
let period_low_before = 0
let period_high = 0
let measured = guess
let b = 0
let k = 0
let side = 0
let level = 0
while b < 32
  let level = supply_level*(b - 2*floor(b/2))
  alter vband0 dc = $&level
  let level = supply_level*(floor(b/2) - 2*floor(b/4))
  alter vband1 dc = $&level
  let level = supply_level*(floor(b/4) - 2*floor(b/8))
  alter vband2 dc = $&level
  let level = supply_level*(floor(b/8) - 2*floor(b/16))
  alter vband3 dc = $&level
  let level = supply_level*(floor(b/16) - 2*floor(b/32))
  alter vband4 dc = $&level
  let side = 0
  while side < 2
    let code = 16383*side
    let level = supply_level*side
    alter @vfine0[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine1[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine2[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine3[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine4[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine5[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine6[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine7[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine8[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine9[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine10[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine11[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine12[pwl] = [ 0 $&level 1 $&level ]
    alter @vfine13[pwl] = [ 0 $&level 1 $&level ]

    * period expected from the settled periods of the bands below
    if side = 0
      if b > 1
        let guess = period_low*period_low/period_low_before
      end
      if b = 1
        let guess = period_low
      end
    else
      if b > 0
        let guess = period_low*period_high/period_low_before
      else
        let guess = 0.9*period_low
      end
    end
    let tstop = 14.3n + 3*guess
    if tstop < 0.3n + 5.2*guess
      let tstop = 0.3n + 5.2*guess
    end
    let tmax = guess/60
    if tmax > 100p
      let tmax = 100p
    end
    tran 10p $&tstop 0 $&tmax
    wrdata end_{$&b}_{$&code}.txt v(xosc.xring.a1) v(xosc.xring.b2) v(xosc.xring.a3) v(xosc.xring.b4) v(xosc.xring.b1) v(xosc.xring.a2) v(xosc.xring.b3) v(xosc.xring.a4)
    rusage cputime

    * settled period from the last two rising edges, kept when a measure fails
    let measured = guess
    let edge_last = -1
    let edge_before = -1
    meas tran edge_last when v(d0)=0.6 rise=LAST > /dev/null
    if edge_last > 0
      let window_end = edge_last - 0.3*guess
      meas tran edge_before when v(d0)=0.6 rise=LAST to=$&window_end > /dev/null
      if edge_before > 0
        if edge_last > edge_before
          let measured = edge_last - edge_before
        end
      end
    end
    if side = 0
      let period_low_before = period_low
      let period_low = measured
    else
      let period_high = measured
    end
    let side = side + 1
  end
  let b = b + 1
end

* FINE STEP
* Band 16, each code pair held in one run and stepped by two LSB up at tstep and back at
* tback in the next. The post script compares the ring edges of the two runs. The first pair
* crosses the coarse boundary at 8192, the second changes fine[5:0] only.
alterparam band = 16
alterparam tstep = 15n
alterparam tback = 45n
while k < 4
  if k < 2
    alterparam code_a = 8191
    alterparam code_c = 8191
    let code = 8191 + 2*k
    alterparam code_b = $&code
  else
    alterparam code_a = 8000
    alterparam code_c = 8000
    let code = 7996 + 2*k
    alterparam code_b = $&code
  end
  reset
  tran 10p 75n 0 25p
  rusage cputime
  if k = 0
    wrdata carry_held.txt v(d0)
  end
  if k = 1
    wrdata carry_moved.txt v(d0)
  end
  if k = 2
    wrdata inner_held.txt v(d0)
  end
  if k = 3
    wrdata inner_moved.txt v(d0)
  end
  let k = k + 1
end

shell python3 $ROOT/benches/cpu_time.py
.endc
.end
