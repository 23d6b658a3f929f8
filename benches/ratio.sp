ratio change bench of the combiner

* SUPPLY
vsupply vdd 0 {vdd}

* PHASES
* Twelve ideal phases at 200 MHz from sources, each through an inverter of interpolator output size,
* until the ring and the interpolators are attached.
vsource0 source0 0 pulse({vdd} 0 1.0000n 60p 60p 2.44n 5.0n)
xdriver_p0 p0 source0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n0 p0 source0 0 0 sg13_lv_nmos w=2u l=0.13u
vsource1 source1 0 pulse({vdd} 0 1.4167n 60p 60p 2.44n 5.0n)
xdriver_p1 p1 source1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n1 p1 source1 0 0 sg13_lv_nmos w=2u l=0.13u
vsource2 source2 0 pulse({vdd} 0 1.8333n 60p 60p 2.44n 5.0n)
xdriver_p2 p2 source2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n2 p2 source2 0 0 sg13_lv_nmos w=2u l=0.13u
vsource3 source3 0 pulse({vdd} 0 2.2500n 60p 60p 2.44n 5.0n)
xdriver_p3 p3 source3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n3 p3 source3 0 0 sg13_lv_nmos w=2u l=0.13u
vsource4 source4 0 pulse({vdd} 0 2.6667n 60p 60p 2.44n 5.0n)
xdriver_p4 p4 source4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n4 p4 source4 0 0 sg13_lv_nmos w=2u l=0.13u
vsource5 source5 0 pulse({vdd} 0 3.0833n 60p 60p 2.44n 5.0n)
xdriver_p5 p5 source5 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n5 p5 source5 0 0 sg13_lv_nmos w=2u l=0.13u
vsource6 source6 0 pulse({vdd} 0 3.5000n 60p 60p 2.44n 5.0n)
xdriver_p6 p6 source6 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n6 p6 source6 0 0 sg13_lv_nmos w=2u l=0.13u
vsource7 source7 0 pulse({vdd} 0 3.9167n 60p 60p 2.44n 5.0n)
xdriver_p7 p7 source7 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n7 p7 source7 0 0 sg13_lv_nmos w=2u l=0.13u
vsource8 source8 0 pulse({vdd} 0 4.3333n 60p 60p 2.44n 5.0n)
xdriver_p8 p8 source8 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n8 p8 source8 0 0 sg13_lv_nmos w=2u l=0.13u
vsource9 source9 0 pulse({vdd} 0 4.7500n 60p 60p 2.44n 5.0n)
xdriver_p9 p9 source9 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n9 p9 source9 0 0 sg13_lv_nmos w=2u l=0.13u
vsource10 source10 0 pulse({vdd} 0 5.1667n 60p 60p 2.44n 5.0n)
xdriver_p10 p10 source10 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n10 p10 source10 0 0 sg13_lv_nmos w=2u l=0.13u
vsource11 source11 0 pulse({vdd} 0 5.5833n 60p 60p 2.44n 5.0n)
xdriver_p11 p11 source11 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n11 p11 source11 0 0 sg13_lv_nmos w=2u l=0.13u

* CONTROLS
* Reset for the first 12 ns, a request at 15 ns loads the start codes 1, 2, 3 and 4, then output 0
* steps through 1-4, 4-2, 2-3, 3-1, 1-0 and 0-4. Each sel write comes 3 ns before its request,
* and the requests fall at scattered fractions of the phase period.
vrst rst 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
vreq req_source 0 pwl(0 0 15.000n 0 15.100n {vdd} 40.650n {vdd} 40.750n 0 68.550n 0 68.650n {vdd} 92.100n {vdd} 92.200n 0 119.650n 0 119.750n {vdd} 141.350n {vdd} 141.450n 0 167.900n 0 168.000n {vdd})
rreq req_source req 1k
vsel0_0 sel_source0_0 0 pwl(0 {vdd} 37.650n {vdd} 37.750n 0 89.100n 0 89.200n {vdd} 138.350n {vdd} 138.450n 0)
rsel0_0 sel_source0_0 sel0_0 1k
vsel0_1 sel_source0_1 0 pwl(0 0 65.550n 0 65.650n {vdd} 116.650n {vdd} 116.750n 0)
rsel0_1 sel_source0_1 sel0_1 1k
vsel0_2 sel_source0_2 0 pwl(0 0 37.650n 0 37.750n {vdd} 65.550n {vdd} 65.650n 0 164.900n 0 165.000n {vdd})
rsel0_2 sel_source0_2 sel0_2 1k
vsel1_0 sel_source1_0 0 pwl(0 0)
rsel1_0 sel_source1_0 sel1_0 1k
vsel1_1 sel_source1_1 0 pwl(0 {vdd})
rsel1_1 sel_source1_1 sel1_1 1k
vsel1_2 sel_source1_2 0 pwl(0 0)
rsel1_2 sel_source1_2 sel1_2 1k
vsel2_0 sel_source2_0 0 pwl(0 {vdd})
rsel2_0 sel_source2_0 sel2_0 1k
vsel2_1 sel_source2_1 0 pwl(0 {vdd})
rsel2_1 sel_source2_1 sel2_1 1k
vsel2_2 sel_source2_2 0 pwl(0 0)
rsel2_2 sel_source2_2 sel2_2 1k
vsel3_0 sel_source3_0 0 pwl(0 0)
rsel3_0 sel_source3_0 sel3_0 1k
vsel3_1 sel_source3_1 0 pwl(0 0)
rsel3_1 sel_source3_1 sel3_1 1k
vsel3_2 sel_source3_2 0 pwl(0 {vdd})
rsel3_2 sel_source3_2 sel3_2 1k

* COMBINER AND LOADS
xcombiner p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 sel0_0 sel0_1 sel0_2 sel1_0 sel1_1 sel1_2 sel2_0 sel2_1 sel2_2 sel3_0 sel3_1 sel3_2 req rst clk_out0 clk_out1 clk_out2 clk_out3 vdd 0 combiner
cload0 clk_out0 0 100f
cload1 clk_out1 0 100f
cload2 clk_out2 0 100f
cload3 clk_out3 0 100f

.tran 10p 190n

.control
run
linearize v(clk_out0) v(clk_out1) v(clk_out2) v(clk_out3)

* CHANGE SCHEDULE
* half(code) in ns, with off as a very long half period
compose half values 100 2.5 1.6666666666666667 1.25 0.8333333333333334
compose steps values 0 4 6 8 12
compose request values 40.650e-9 68.550e-9 92.100e-9 119.650e-9 141.350e-9 167.900e-9 190e-9
compose code0 values 1 4 2 3 1 0 4
compose fixed values 1 2 3 4
let threshold = vecmax(v(clk_out0)) / 2
let runts = 0
let wrong = 0
let points = length(time)

* RUNTS AND RATIOS
* A high or low time counts as a runt below 90 % of the shorter half period, which leaves room for
* the duty cycle error of a settled output. An output that runs at the wrong ratio in the last
* 10 ns before a change adds 1000, so a dead or stuck output cannot pass.
let output = 0
while output < 4
  if output = 0
    let signal = v(clk_out0)
  end
  if output = 1
    let signal = v(clk_out1)
  end
  if output = 2
    let signal = v(clk_out2)
  end
  if output = 3
    let signal = v(clk_out3)
  end
  let last = 0
  let window = 0
  let edges = 0
  let was = signal[0] gt threshold
  let index = 1
  while index < points
    let now = time[index]
    if now gt request[window]
      if output = 0
        let expected = steps[code0[window]]
      else
        let expected = steps[fixed[output]]
      end
      if abs(edges - expected) gt 1
        let wrong = wrong + 1
      end
      let window = window + 1
      let edges = 0
    end
    let is = signal[index] gt threshold
    if is ne was
      if now gt request[window] - 10e-9
        let edges = edges + 1
      end
      if last gt 14e-9
        if output = 0
          let shorter = half[code0[window]]
          if window gt 0
            if half[code0[window - 1]] lt shorter
              let shorter = half[code0[window - 1]]
            end
          end
        else
          let shorter = half[fixed[output]]
        end
        if now - last lt 0.9 * shorter * 1e-9
          let runts = runts + 1
        end
      end
      let last = now
      let was = is
    end
    let index = index + 1
  end
  let output = output + 1
end
if wrong gt 0
  let runts = runts + 1000
end
echo "runts = $&runts"
.endc

.end
