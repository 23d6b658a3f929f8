ring oscillator band and fine sweep

.param band=0 fcode=0
.param release=0.2n

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* CONTROL INPUTS
* rst is high through the operating point, so every run starts from the same held ring.
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release+0.1n} 0)
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vfine0 fine0 0 {vdd*fcode}
vfine1 fine1 0 {vdd*fcode}
vfine2 fine2 0 {vdd*fcode}
vfine3 fine3 0 {vdd*fcode}
vfine4 fine4 0 {vdd*fcode}
vfine5 fine5 0 {vdd*fcode}
vfine6 fine6 0 {vdd*fcode}
vfine7 fine7 0 {vdd*fcode}
vfine8 fine8 0 {vdd*fcode}
vfine9 fine9 0 {vdd*fcode}
vfine10 fine10 0 {vdd*fcode}
vfine11 fine11 0 {vdd*fcode}
vfine12 fine12 0 {vdd*fcode}
vfine13 fine13 0 {vdd*fcode}
vn0 n0 0 0
vn1 n1 0 {vdd}
vdiv_rst div_rst 0 0

* OSCILLATOR AND ITS LOADS
.include $ROOT/circuits/oscillator.sp
.include $ROOT/circuits/phase_loads.sp
.include $ROOT/circuits/interp_block.sp
.include $ROOT/circuits/divider.sp
xosc en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 oscillator
xloads d0 d45 d90 d135 d180 d225 d270 d315 icopy n0 n1 div_rst div state0 state1 state2
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 vdd 0 phase_loads
cp0 p0 0 15f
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

.control
set noaskquit
set comma = ","
echo 'band,f_fine0_mhz,f_fine16383_mhz' > tuning.csv

* period guess for the first run, generous for the slow corner
let guess = 16n
let f0 = vector(32)*0
let f1 = vector(32)*0
let failures = 0
let b = 0
while b < 32
  let k = 0
  while k < 2
    alterparam band = $&b
    alterparam fcode = $&k
    reset
    let tstop = 0.3n + 10.3*guess
    let tmax = guess/45
    tran 10p $&tstop 0 $&tmax

    * the bias nodes need up to seven cycles after reset at the cold corner, then two periods must agree
    let tfirst = -1
    let tsecond = -1
    meas tran tfirst trig v(d0) val=0.6 rise=7 targ v(d0) val=0.6 rise=8 > /dev/null
    meas tran tsecond trig v(d0) val=0.6 rise=8 targ v(d0) val=0.6 rise=9 > /dev/null
    let fmhz = 0
    if tfirst > 0
      if tsecond > 0
        let fmhz = 2e-6/(tfirst + tsecond)
        let drift = abs(tfirst/tsecond - 1)
        if drift > 0.01
          echo not settled: band $&b fine code $&k drift $&drift
          let failures = failures + 1
        end
      end
    end
    if fmhz = 0
      echo measurement failed: band $&b fine code $&k
      let failures = failures + 1
      let fmhz = 1e-3
    end
    if k = 0
      let f0[b] = fmhz
      if fmhz > 1
        let guess = 1e-6/fmhz
      end
    else
      let f1[b] = fmhz
    end
    let k = k + 1
  end
  let fine0 = f0[b]
  let fine16383 = f1[b]
  echo $&b$comma$&fine0$comma$&fine16383 >> tuning.csv
  let b = b + 1
end

* OVERLAP OF ADJACENT BANDS
let overlap = vector(31)
let b = 0
while b < 31
  let overlap[b] = (f1[b] - f0[b+1])/(f1[b] - f0[b])*100
  let b = b + 1
end
let flow = vecmin(f0)
let fhigh = vecmax(f1)
let worst = vecmin(overlap)

* A failed run leaves the figures out, so the check fails rather than passing on stale values.
if failures > 0
  echo sweep had $&failures failed or unsettled runs, no figures
else
  echo f_low_mhz = $&flow
  echo f_high_mhz = $&fhigh
  echo overlap_pct = $&worst
end
.endc
.end
