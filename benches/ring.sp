ring oscillator band sweep with both fine ends, and proportional and integral steps at a middle band

.param band=0 base=0 moved=0 pcell=-1 tstep=15n tback=45n
.param release=0.2n

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* CONTROL INPUTS
* rst is high through the operating point, so every run starts from the same held ring
* with its bias, DACs and interpolator bias already settled.
ven en 0 {vdd}
vbypass bypass 0 0
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vn0 n0 0 0
vn1 n1 0 {vdd}
vdiv_rst div_rst 0 0

* INTEGRAL AND PROPORTIONAL CODES
* The integral bits hold base, and moved adds one LSB from tstep to tback. pcell names the
* proportional cell that is on from tstep to tback (-1 for none). Every edge takes 100 ps
* behind a gate-sized source resistance.
.func fbit(code, weight) {vdd*(floor(code/weight)-2*floor(code/(2*weight)))}
.func pbit(k) {vdd*(1-min(1,abs(pcell-k)))}
vint0 int0_source 0 pwl(0 {fbit(base,1)} {tstep} {fbit(base,1)} {tstep+100p} {fbit(base+moved,1)}
+ {tback} {fbit(base+moved,1)} {tback+100p} {fbit(base,1)})
vint1 int1_source 0 pwl(0 {fbit(base,2)} {tstep} {fbit(base,2)} {tstep+100p} {fbit(base+moved,2)}
+ {tback} {fbit(base+moved,2)} {tback+100p} {fbit(base,2)})
vint2 int2_source 0 pwl(0 {fbit(base,4)} {tstep} {fbit(base,4)} {tstep+100p} {fbit(base+moved,4)}
+ {tback} {fbit(base+moved,4)} {tback+100p} {fbit(base,4)})
vint3 int3_source 0 pwl(0 {fbit(base,8)} {tstep} {fbit(base,8)} {tstep+100p} {fbit(base+moved,8)}
+ {tback} {fbit(base+moved,8)} {tback+100p} {fbit(base,8)})
vint4 int4_source 0 pwl(0 {fbit(base,16)} {tstep} {fbit(base,16)} {tstep+100p} {fbit(base+moved,16)}
+ {tback} {fbit(base+moved,16)} {tback+100p} {fbit(base,16)})
vint5 int5_source 0 pwl(0 {fbit(base,32)} {tstep} {fbit(base,32)} {tstep+100p} {fbit(base+moved,32)}
+ {tback} {fbit(base+moved,32)} {tback+100p} {fbit(base,32)})
vint6 int6_source 0 pwl(0 {fbit(base,64)} {tstep} {fbit(base,64)} {tstep+100p} {fbit(base+moved,64)}
+ {tback} {fbit(base+moved,64)} {tback+100p} {fbit(base,64)})
vint7 int7_source 0 pwl(0 {fbit(base,128)} {tstep} {fbit(base,128)} {tstep+100p} {fbit(base+moved,128)}
+ {tback} {fbit(base+moved,128)} {tback+100p} {fbit(base,128)})
vint8 int8_source 0 pwl(0 {fbit(base,256)} {tstep} {fbit(base,256)} {tstep+100p} {fbit(base+moved,256)}
+ {tback} {fbit(base+moved,256)} {tback+100p} {fbit(base,256)})
vint9 int9_source 0 pwl(0 {fbit(base,512)} {tstep} {fbit(base,512)} {tstep+100p} {fbit(base+moved,512)}
+ {tback} {fbit(base+moved,512)} {tback+100p} {fbit(base,512)})
vint10 int10_source 0 pwl(0 {fbit(base,1024)} {tstep} {fbit(base,1024)} {tstep+100p} {fbit(base+moved,1024)}
+ {tback} {fbit(base+moved,1024)} {tback+100p} {fbit(base,1024)})
vint11 int11_source 0 pwl(0 {fbit(base,2048)} {tstep} {fbit(base,2048)} {tstep+100p} {fbit(base+moved,2048)}
+ {tback} {fbit(base+moved,2048)} {tback+100p} {fbit(base,2048)})
vint12 int12_source 0 pwl(0 {fbit(base,4096)} {tstep} {fbit(base,4096)} {tstep+100p} {fbit(base+moved,4096)}
+ {tback} {fbit(base+moved,4096)} {tback+100p} {fbit(base,4096)})
vint13 int13_source 0 pwl(0 {fbit(base,8192)} {tstep} {fbit(base,8192)} {tstep+100p} {fbit(base+moved,8192)}
+ {tback} {fbit(base+moved,8192)} {tback+100p} {fbit(base,8192)})
rint0 int0_source int0 1k
rint1 int1_source int1 1k
rint2 int2_source int2 1k
rint3 int3_source int3 1k
rint4 int4_source int4 1k
rint5 int5_source int5 1k
rint6 int6_source int6 1k
rint7 int7_source int7 1k
rint8 int8_source int8 1k
rint9 int9_source int9 1k
rint10 int10_source int10 1k
rint11 int11_source int11 1k
rint12 int12_source int12 1k
rint13 int13_source int13 1k
vprop0 prop0_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(0)} {tback} {pbit(0)} {tback+100p} 0)
vprop1 prop1_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(1)} {tback} {pbit(1)} {tback+100p} 0)
vprop2 prop2_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(2)} {tback} {pbit(2)} {tback+100p} 0)
vprop3 prop3_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(3)} {tback} {pbit(3)} {tback+100p} 0)
vprop4 prop4_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(4)} {tback} {pbit(4)} {tback+100p} 0)
vprop5 prop5_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(5)} {tback} {pbit(5)} {tback+100p} 0)
vprop6 prop6_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(6)} {tback} {pbit(6)} {tback+100p} 0)
vprop7 prop7_source 0 pwl(0 0 {tstep} 0 {tstep+100p} {pbit(7)} {tback} {pbit(7)} {tback+100p} 0)
rprop0 prop0_source prop0 1k
rprop1 prop1_source prop1 1k
rprop2 prop2_source prop2 1k
rprop3 prop3_source prop3 1k
rprop4 prop4_source prop4 1k
rprop5 prop5_source prop5 1k
rprop6 prop6_source prop6 1k
rprop7 prop7_source prop7 1k

* OSCILLATOR AND ITS LOADS
.include $ROOT/circuits/oscillator.sp
.include $ROOT/circuits/phase_loads.sp
.include $ROOT/circuits/interp_block.sp
.include $ROOT/circuits/divider.sp
xosc en bypass band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6 int7 int8 int9
+ int10 int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 rst d0 d45 d90 d135
+ d180 d225 d270 d315 icopy vdd 0 oscillator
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
    alter @vint0[pwl] = [ 0 $&level 1 $&level ]
    alter @vint1[pwl] = [ 0 $&level 1 $&level ]
    alter @vint2[pwl] = [ 0 $&level 1 $&level ]
    alter @vint3[pwl] = [ 0 $&level 1 $&level ]
    alter @vint4[pwl] = [ 0 $&level 1 $&level ]
    alter @vint5[pwl] = [ 0 $&level 1 $&level ]
    alter @vint6[pwl] = [ 0 $&level 1 $&level ]
    alter @vint7[pwl] = [ 0 $&level 1 $&level ]
    alter @vint8[pwl] = [ 0 $&level 1 $&level ]
    alter @vint9[pwl] = [ 0 $&level 1 $&level ]
    alter @vint10[pwl] = [ 0 $&level 1 $&level ]
    alter @vint11[pwl] = [ 0 $&level 1 $&level ]
    alter @vint12[pwl] = [ 0 $&level 1 $&level ]
    alter @vint13[pwl] = [ 0 $&level 1 $&level ]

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

* STEPS
* Band 16, each step against one held run at integral code 8191 from the same operating point.
* The post script compares the ring edges of the runs. The proportional cells of 2, 16 and
* 128 LSB are switched on at tstep and off at tback, and the integral code steps by one LSB
* across the top coarse boundary at 8192 and back.
alterparam band = 16
alterparam base = 8191
reset
tran 10p 75n 0 25p
rusage cputime
wrdata held.txt v(d0)
foreach cell 1 4 7
  alterparam pcell = $cell
  reset
  tran 10p 75n 0 25p
  rusage cputime
  wrdata prop_moved_{$cell}.txt v(d0)
end
alterparam pcell = -1
alterparam moved = 1
reset
tran 10p 75n 0 25p
rusage cputime
wrdata top_moved.txt v(d0)

shell python3 $ROOT/benches/cpu_time.py
.endc
.end
