* twelve interpolated phases, rising-edge spacing
* The interpolators are driven here from pulse sources through inverters and icopy
* from a pmos mirror on a current source, until the ring is attached.
.param fosc_mhz=200
.param tper={1e-6/fosc_mhz}
.param icp={40e-6*fosc_mhz/200}
.csparam tper={tper}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* RING PHASES
.subckt phase_driver in out vdd vss
Xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends phase_driver
vs0 s0 0 pulse(0 {vdd} {0*tper/4+tper/2} 100p 100p {tper/2-100p} {tper})
Xdrive0 s0 d0 vdrv 0 phase_driver
vs1 s1 0 pulse(0 {vdd} {1*tper/4+tper/2} 100p 100p {tper/2-100p} {tper})
Xdrive1 s1 d90 vdrv 0 phase_driver
vs2 s2 0 pulse(0 {vdd} {2*tper/4+tper/2} 100p 100p {tper/2-100p} {tper})
Xdrive2 s2 d180 vdrv 0 phase_driver
vs3 s3 0 pulse(0 {vdd} {3*tper/4+tper/2} 100p 100p {tper/2-100p} {tper})
Xdrive3 s3 d270 vdrv 0 phase_driver

* BIAS COPY
iref pref 0 {icp} $ the ring's stage current, proportional to frequency
Xmref pref pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
Xmcopy icopy pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
Xbias icopy vbp vbn vdd 0 dta_bias

* INTERPOLATORS
Xblock0 d0 d90 vbp vbn p0 p1 p2 vdd 0 interp_block
Xblock1 d90 d180 vbp vbn p3 p4 p5 vdd 0 interp_block
Xblock2 d180 d270 vbp vbn p6 p7 p8 vdd 0 interp_block
Xblock3 d270 d0 vbp vbn p9 p10 p11 vdd 0 interp_block
Cload0 p0 0 15f $ phase buffer input
Cload1 p1 0 15f $ phase buffer input
Cload2 p2 0 15f $ phase buffer input
Cload3 p3 0 15f $ phase buffer input
Cload4 p4 0 15f $ phase buffer input
Cload5 p5 0 15f $ phase buffer input
Cload6 p6 0 15f $ phase buffer input
Cload7 p7 0 15f $ phase buffer input
Cload8 p8 0 15f $ phase buffer input
Cload9 p9 0 15f $ phase buffer input
Cload10 p10 0 15f $ phase buffer input
Cload11 p11 0 15f $ phase buffer input

.tran 2p 80n 0 10p
.control
run
linearize
let n = length(time)
let vh = v(vdd)[n-1]/2
let tend = time[n-1]
let ta = time[0,n-2]
let tb = time[1,n-1]

* RISING EDGES OF THE TWELVE PHASES
* Each edge is the first crossing of vdd/2 after tref, interpolated between samples.
let worst = 0
foreach cycle 3.2 2.2
  let tref = tend - $cycle*tper
  let va = v(p0)[0,n-2]
  let vb = v(p0)[1,n-1]
  let up = (va lt vh)*(vb ge vh)
  let cross = ta + (vh - va)/(vb - va + 1e-9)*(tb - ta)
  let tfirst = vecmin(up*cross + (1 - up)*1 + (cross le tref)*1)
  let tprev = tfirst
  let tref = tfirst + 1p
  foreach k 1 2 3 4 5 6 7 8 9 10 11 0
    let va = v(p$k)[0,n-2]
    let vb = v(p$k)[1,n-1]
    let up = (va lt vh)*(vb ge vh)
    let cross = ta + (vh - va)/(vb - va + 1e-9)*(tb - ta)
    let tnext = vecmin(up*cross + (1 - up)*1 + (cross le tref)*1)
    let step = tnext - tprev
    let err = 100*abs(step - tper/12)/(tper/12)
    let stepps = step*1e12
    echo step to p$k ps $&stepps error pct $&err
    if err gt worst
      let worst = err
    end
    let tprev = tnext
  end
end

* NODE DISTANCE FROM ITS RAIL
* Read 60 ps before the lead crosses vdd/2, when the ramp is about to start.
let tref = tend - 2*tper
let va = v(d0)[0,n-2]
let vb = v(d0)[1,n-1]
let cross = ta + (vh - va)/(vb - va + 1e-9)*(tb - ta)
let down = (va gt vh)*(vb le vh)
let tfall = vecmin(down*cross + (1 - down)*1 + (cross le tref)*1) - 60p
let up = (va lt vh)*(vb ge vh)
let trise = vecmin(up*cross + (1 - up)*1 + (cross le tref)*1) - 60p
let atfall = (time ge tfall - 1.5p)*(time le tfall + 1.5p)
let atrise = (time ge trise - 1.5p)*(time le trise + 1.5p)
let low = 1000*vecmax(v(xblock0.xpass.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock0.xpass.x)*atrise - (1 - atrise)*10))
echo rail xblock0.xpass.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock0.xthird.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock0.xthird.x)*atrise - (1 - atrise)*10))
echo rail xblock0.xthird.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock0.xtwothirds.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock0.xtwothirds.x)*atrise - (1 - atrise)*10))
echo rail xblock0.xtwothirds.x mV above vss at lead fall $&low below vdd at lead rise $&high
let va = v(d90)[0,n-2]
let vb = v(d90)[1,n-1]
let cross = ta + (vh - va)/(vb - va + 1e-9)*(tb - ta)
let down = (va gt vh)*(vb le vh)
let tfall = vecmin(down*cross + (1 - down)*1 + (cross le tref)*1) - 60p
let up = (va lt vh)*(vb ge vh)
let trise = vecmin(up*cross + (1 - up)*1 + (cross le tref)*1) - 60p
let atfall = (time ge tfall - 1.5p)*(time le tfall + 1.5p)
let atrise = (time ge trise - 1.5p)*(time le trise + 1.5p)
let low = 1000*vecmax(v(xblock1.xpass.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock1.xpass.x)*atrise - (1 - atrise)*10))
echo rail xblock1.xpass.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock1.xthird.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock1.xthird.x)*atrise - (1 - atrise)*10))
echo rail xblock1.xthird.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock1.xtwothirds.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock1.xtwothirds.x)*atrise - (1 - atrise)*10))
echo rail xblock1.xtwothirds.x mV above vss at lead fall $&low below vdd at lead rise $&high
let va = v(d180)[0,n-2]
let vb = v(d180)[1,n-1]
let cross = ta + (vh - va)/(vb - va + 1e-9)*(tb - ta)
let down = (va gt vh)*(vb le vh)
let tfall = vecmin(down*cross + (1 - down)*1 + (cross le tref)*1) - 60p
let up = (va lt vh)*(vb ge vh)
let trise = vecmin(up*cross + (1 - up)*1 + (cross le tref)*1) - 60p
let atfall = (time ge tfall - 1.5p)*(time le tfall + 1.5p)
let atrise = (time ge trise - 1.5p)*(time le trise + 1.5p)
let low = 1000*vecmax(v(xblock2.xpass.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock2.xpass.x)*atrise - (1 - atrise)*10))
echo rail xblock2.xpass.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock2.xthird.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock2.xthird.x)*atrise - (1 - atrise)*10))
echo rail xblock2.xthird.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock2.xtwothirds.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock2.xtwothirds.x)*atrise - (1 - atrise)*10))
echo rail xblock2.xtwothirds.x mV above vss at lead fall $&low below vdd at lead rise $&high
let va = v(d270)[0,n-2]
let vb = v(d270)[1,n-1]
let cross = ta + (vh - va)/(vb - va + 1e-9)*(tb - ta)
let down = (va gt vh)*(vb le vh)
let tfall = vecmin(down*cross + (1 - down)*1 + (cross le tref)*1) - 60p
let up = (va lt vh)*(vb ge vh)
let trise = vecmin(up*cross + (1 - up)*1 + (cross le tref)*1) - 60p
let atfall = (time ge tfall - 1.5p)*(time le tfall + 1.5p)
let atrise = (time ge trise - 1.5p)*(time le trise + 1.5p)
let low = 1000*vecmax(v(xblock3.xpass.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock3.xpass.x)*atrise - (1 - atrise)*10))
echo rail xblock3.xpass.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock3.xthird.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock3.xthird.x)*atrise - (1 - atrise)*10))
echo rail xblock3.xthird.x mV above vss at lead fall $&low below vdd at lead rise $&high
let low = 1000*vecmax(v(xblock3.xtwothirds.x)*atfall - (1 - atfall)*10)
let high = 1000*(2*vh - vecmax(v(xblock3.xtwothirds.x)*atrise - (1 - atrise)*10))
echo rail xblock3.xtwothirds.x mV above vss at lead fall $&low below vdd at lead rise $&high

echo spacing_err_pct = $&worst
.endc
.end
