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
vbypass bypass 0 0
vrst rst 0 pwl(0 {vsup} 0.2n {vsup} 0.3n 0)
vband0 band0 0 {vsup*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vsup*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vsup*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vsup*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vsup*(floor(band/16)-2*floor(band/32))}
vint0 int0 0 0
vint1 int1 0 0
vint2 int2 0 0
vint3 int3 0 0
vint4 int4 0 0
vint5 int5 0 0
vint6 int6 0 0
vint7 int7 0 0
vint8 int8 0 0
vint9 int9 0 0
vint10 int10 0 0
vint11 int11 0 0
vint12 int12 0 0
vint13 int13 0 {vsup}
vprop0 prop0 0 0
vprop1 prop1 0 0
vprop2 prop2 0 0
vprop3 prop3 0 0
vprop4 prop4 0 0
vprop5 prop5 0 0
vprop6 prop6 0 0
vprop7 prop7 0 0

* OSCILLATOR CORE
.include $ROOT/circuits/oscillator.sp
xosc en bypass band0 band1 band2 band3 band4 int0 int1 int2 int3 int4 int5 int6 int7 int8 int9
+ int10 int11 int12 int13 prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 rst d0 d45 d90 d135
+ d180 d225 d270 d315 icopy vdd 0 oscillator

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
