ring frequency drift at fixed codes over temperature and supply

.param band=16
.param vsup={vdd}
.csparam vcorner={vdd}

* SUPPLY
vsupply supply 0 {vsup}
rsupply supply vdd 0.5

* CONTROL INPUTS
* The ring is held through the operating point, so every run starts from the same state.
ven en 0 {vsup}
vrst rst 0 pwl(0 {vsup} 0.2n {vsup} 0.3n 0)
vband0 band0 0 {vsup*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vsup*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vsup*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vsup*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vsup*(floor(band/16)-2*floor(band/32))}

* FINE LINES
* Integral code 8192, proportional code 0.
vtout0 tout0 0 {vsup}
vtout1 tout1 0 {vsup}
vtout2 tout2 0 {vsup}
vtout3 tout3 0 {vsup}
vtout4 tout4 0 0
vtout5 tout5 0 0
vtout6 tout6 0 0
vtmid0 tmid0 0 0
vtmid1 tmid1 0 0
vtmid2 tmid2 0 0
vtmid3 tmid3 0 0
vtmid4 tmid4 0 {vsup}
vtmid5 tmid5 0 0
vtmid6 tmid6 0 0
vtmid7 tmid7 0 0
vtoff1 toff1 0 0
vtoff2 toff2 0 0
vtoff3 toff3 0 0
vtoff4 toff4 0 0
vtoff5 toff5 0 {vsup}
vtoff6 toff6 0 {vsup}
vtoff7 toff7 0 {vsup}
vmout0 mout0 0 0
vmout1 mout1 0 0
vmout2 mout2 0 0
vmout3 mout3 0 0
vmout4 mout4 0 0
vmout5 mout5 0 0
vmout6 mout6 0 0
vmmid0 mmid0 0 {vsup}
vmmid1 mmid1 0 0
vmmid2 mmid2 0 0
vmmid3 mmid3 0 0
vmmid4 mmid4 0 0
vmmid5 mmid5 0 0
vmmid6 mmid6 0 0
vmmid7 mmid7 0 0
vmoff1 moff1 0 {vsup}
vmoff2 moff2 0 {vsup}
vmoff3 moff3 0 {vsup}
vmoff4 moff4 0 {vsup}
vmoff5 moff5 0 {vsup}
vmoff6 moff6 0 {vsup}
vmoff7 moff7 0 {vsup}
vlow0 low0 0 0
vlow1 low1 0 0
vlow2 low2 0 0
vlow3 low3 0 0
vlow4 low4 0 0
vlow5 low5 0 0
vlow6 low6 0 0
vlow7 low7 0 0
vlow0_b low0_b 0 {vsup}
vlow1_b low1_b 0 {vsup}
vlow2_b low2_b 0 {vsup}
vlow3_b low3_b 0 {vsup}
vlow4_b low4_b 0 {vsup}
vlow5_b low5_b 0 {vsup}
vlow6_b low6_b 0 {vsup}
vlow7_b low7_b 0 {vsup}
vprop0 prop0 0 0
vprop1 prop1 0 0
vprop2 prop2 0 0
vprop3 prop3 0 0
vprop4 prop4 0 0
vprop5 prop5 0 0
vprop6 prop6 0 0
vprop7 prop7 0 0
vprop0_b prop0_b 0 {vsup}
vprop1_b prop1_b 0 {vsup}
vprop2_b prop2_b 0 {vsup}
vprop3_b prop3_b 0 {vsup}
vprop4_b prop4_b 0 {vsup}
vprop5_b prop5_b 0 {vsup}
vprop6_b prop6_b 0 {vsup}
vprop7_b prop7_b 0 {vsup}

* OSCILLATOR CORE
.include $ROOT/circuits/oscillator.sp
xosc en band0 band1 band2 band3 band4 tout0 tout1 tout2 tout3 tout4 tout5 tout6 tmid0 tmid1
+ tmid2 tmid3 tmid4 tmid5 tmid6 tmid7 toff1 toff2 toff3 toff4 toff5 toff6 toff7 mout0 mout1
+ mout2 mout3 mout4 mout5 mout6 mmid0 mmid1 mmid2 mmid3 mmid4 mmid5 mmid6 mmid7 moff1 moff2
+ moff3 moff4 moff5 moff6 moff7 low0 low1 low2 low3 low4 low5 low6 low7 low0_b low1_b low2_b
+ low3_b low4_b low5_b low6_b low7_b prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop0_b
+ prop1_b prop2_b prop3_b prop4_b prop5_b prop6_b prop7_b rst d0 d45 d90 d135 d180 d225 d270
+ d315 icopy vdd 0 oscillator

* LOADS
* 12 fF estimated interpolator or dummy input on every phase, 4 fF more for the divider clock on d0
c0 d0 0 16f
c45 d45 0 12f
c90 d90 0 12f
c135 d135 0 12f
c180 d180 0 12f
c225 d225 0 12f
c270 d270 0 12f
c315 d315 0 12f
xicopyload icopy icopy 0 0 sg13_lv_nmos w=4u l=1u

.control
set noaskquit
set num_threads=1
let failures = 0

* POINTS
* Band 16 runs at every temperature and supply, the end bands at the corner's supply only.
* Each group opens with its reference at 27 C and the corner's supply.
let blist = vector(15)
let tlist = vector(15)
let vlist = vector(15)
let glist = vector(15)*0
let tlist[0] = 27
let vlist[0] = vcorner
let blist[0] = 16
let npoints = 1
foreach celsius -40 27 125
  foreach volts 1.14 1.2 1.26
    let same = (abs($volts - vcorner) lt 1e-3) and ($celsius eq 27)
    if same = 0
      let tlist[npoints] = $celsius
      let vlist[npoints] = $volts
      let blist[npoints] = 16
      let npoints = npoints + 1
    end
  end
end
let group = 1
foreach bandnow 0 31
  foreach celsius 27 -40 125
    let tlist[npoints] = $celsius
    let vlist[npoints] = vcorner
    let blist[npoints] = $bandnow
    let glist[npoints] = group
    let npoints = npoints + 1
  end
  let group = group + 1
end

* RUNS
let freqs = vector(npoints)
let guess = 8n
let pref = 8n
let previous = 27
let p = 0
while p < npoints
  let celsius = tlist[p]
  let volts = vlist[p]
  let bandnow = blist[p]
  alterparam vsup = $&volts
  alterparam band = $&bandnow

  * reset reloads the deck's .temp line, so the temperature is set after it
  reset
  option temp = $&celsius

  * a step in temperature or band may stretch the period by half, so its window is longer
  let margin = 1.1
  if celsius ne previous
    let margin = 1.6
  end
  if p > 0
    if glist[p] ne glist[p-1]
      let guess = pref*34/(18 + bandnow)
      let margin = 1.6
    end
  end
  let previous = celsius
  let tstop = 1n + 17*guess*margin
  let tmax = guess/80
  tran 5p $&tstop 0 $&tmax

  * six cycles after release for the start-up transient, then ten cycles
  let tten = -1
  let tfive = -1
  meas tran tten trig v(d0) val=0.6 rise=6 targ v(d0) val=0.6 rise=16 > /dev/null
  meas tran tfive trig v(d0) val=0.6 rise=6 targ v(d0) val=0.6 rise=11 > /dev/null
  let fmhz = 0
  if tten > 0
    if tfive > 0
      let fmhz = 10e-6/tten
      let unsettled = abs(2*tfive/tten - 1)
      if unsettled > 2e-3
        echo not settled at band $&bandnow, $&celsius C, $&volts V: halves differ by $&unsettled
        let failures = failures + 1
      end
    end
  end
  if fmhz = 0
    echo measurement failed at band $&bandnow, $&celsius C, $&volts V
    let failures = failures + 1
    let fmhz = 1
  end
  if fmhz > 1
    let guess = 1e-6/fmhz
  end
  if p = 0
    let pref = guess
  end
  let freqs[p] = fmhz
  echo point band $&bandnow $&celsius C $&volts V $&fmhz MHz
  let p = p + 1
end

* WORST DEVIATION FROM EACH REFERENCE
let deviation = vector(npoints)*0
let p = 0
let first = 0
while p < npoints
  if glist[p] ne glist[first]
    let first = p
  end
  let deviation[p] = (freqs[p]/freqs[first] - 1)*100
  let p = p + 1
end
let mid = deviation[0,8]
let up = vecmax(mid)
let down = 0 - vecmin(mid)
let worst = max(up, down)
let low = deviation[9,11]
let high = deviation[12,14]
let lowworst = max(vecmax(low), 0 - vecmin(low))
let highworst = max(vecmax(high), 0 - vecmin(high))
let fref = freqs[0]
if failures > 0
  echo $&failures failed or unsettled runs, no figures
else
  echo f_ref_mhz = $&fref
  echo drift_up_pct = $&up
  echo drift_down_pct = $&down
  echo drift_pct = $&worst
  echo drift_band0_pct = $&lowworst
  echo drift_band31_pct = $&highworst
end
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
