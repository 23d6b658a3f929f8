divider and bang-bang detector check

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* RING CLOCK, 200 MHZ THROUGH AN INV_1-SIZED DRIVER
vclock clocksource 0 pulse(0 {vdd} 4.5n 60p 60p 2.44n 5n)
xclockn clk clocksource 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xclockp clk clocksource vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
vreset rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* DIVIDERS AT N = 6, 7 AND 8
xdiv6 clk 0 0 rst div6 s60 s61 s62 vdd 0 divider
xdiv7 clk vdd 0 rst div7 s70 s71 s72 vdd 0 divider
xdiv8 clk 0 vdd rst div8 s80 s81 s82 vdd 0 divider
c6 div6 0 10f
c7 div7 0 10f
c8 div8 0 10f

* REFERENCE, 25 MHZ FROM 50 OHM WITH 100 PS EDGES
vreference refsource 0 pulse(0 {vdd} 4.95n 100p 100p 19.9n 40n)
rreference refsource ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
cref ref 0 20f

* DETECTOR CLOCK
* Edges sit at -50, +5, -5, +50, -5 and +5 ps from the ref edge at the pins.
* skew is measured in a short first run and removes the buffer delays.
.param skew=0
vdivsource divsource 0 pwl(0 {vdd}
+ {4.95n-50p+skew} {vdd} {5.05n-50p+skew} 0 {24.95n-50p+skew} 0 {25.05n-50p+skew} {vdd}
+ {44.95n+5p+skew} {vdd} {45.05n+5p+skew} 0 {64.95n+5p+skew} 0 {65.05n+5p+skew} {vdd}
+ {84.95n-5p+skew} {vdd} {85.05n-5p+skew} 0 {104.95n-5p+skew} 0 {105.05n-5p+skew} {vdd}
+ {124.95n+50p+skew} {vdd} {125.05n+50p+skew} 0 {144.95n+50p+skew} 0 {145.05n+50p+skew} {vdd}
+ {164.95n-5p+skew} {vdd} {165.05n-5p+skew} 0 {184.95n-5p+skew} 0 {185.05n-5p+skew} {vdd}
+ {204.95n+5p+skew} {vdd} {205.05n+5p+skew} 0 {224.95n+5p+skew} 0 {225.05n+5p+skew} {vdd})
xdivn divpd divsource 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xdivp divpd divsource vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xbbpd divpd ref early vdd 0 bbpd
cearly early 0 5f

.control
set num_threads=1

* skew from a short run
tran 2p 7n 0 5p
let half = 0.5 * v(vdd)[0]
meas tran tref when v(ref)=half rise=1
meas tran tdiv when v(divpd)=half rise=1
let skew = tref - tdiv - 50p
alterparam skew = $&skew
reset

tran 2p 240n 0 5p
let half = 0.5 * v(vdd)[0]

* DIVIDED PERIODS
* The first wrap is at clk edge N after reset, and the run holds 6, 5 and 4
* whole periods at N = 6, 7 and 8.
let div_errors = 0
let n = 6
foreach count 6 5 4
  let k = 1
  while k <= $count
    let kk = k + 1
    meas tran ta when v(div$&n)=half rise=$&k
    meas tran tb when v(div$&n)=half rise=$&kk
    if (abs((tb - ta) / 5n - n) > 0.25)
      let div_errors = div_errors + 1
    end
    let k = k + 1
  end
  let n = n + 1
end

* DETECTOR DECISIONS
let bbpd_errors = 0
let index = 1
foreach want 1 0 1 0 1 0
  meas tran tedge when v(divpd)=half rise=$&index
  let tread = tedge + 15n
  meas tran vearly find v(early) at=$&tread
  let decided = vearly gt half
  if (decided ne $want)
    let bbpd_errors = bbpd_errors + 1
  end
  let index = index + 1
end

echo "div_errors = $&div_errors"
echo "bbpd_errors = $&bbpd_errors"
.endc
.end
