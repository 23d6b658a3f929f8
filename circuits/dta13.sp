.subckt dta13 lead lag vbp vbn out vdd vss
* as, ad, ps and pd are left at 0 so the kit computes them from w, l and ng

* SOURCES
* The sources never switch off, so a branch needs no settling when it is steered in.
* Above the trip point the taps follow x and the sources approach triode, which
* kicks the shared vbp by a few mV every quarter period.
Xsource1 tap_lead vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ unit, long L and large area for matching
Xsource2 tap_lead vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ unit, repeated
Xsource3 tap_lag vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 $ unit

* STEERING
* A branch goes to x while its input is low and to vss otherwise, through a pair of
* equal pmos whose gates are pulled to vss when on. The tap then sits one vgs above
* vss in both states (x stays below the switch threshold up to the trip point), so
* steering moves no charge into x and the taps need no precharge.
Xsteer_lead x lead tap_lead vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ one unit switch per source unit
Xdump_lead vss lead_b tap_lead vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ same as its steer switch
Xsteer_lag x lag tap_lag vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ unit switch, wide so the tap sits about 0.55 V below vdd and the source stays saturated
Xdump_lag vss lag_b tap_lag vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same as its steer switch

* DECODER
* The lag branch follows lag alone. While lag is low and lead is high the clamp holds x
* and takes that branch, so it adds to the ramp only while both inputs are low.
Xlead_n lead_b lead vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ scaled with its branch for equal edges
Xlead_p lead_b lead vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ scaled with its branch
Xlag_n lag_b lag vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ unit inverter
Xlag_p lag_b lag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ unit inverter

* RAIL CLAMP
* x is pulled hard to vss while lead is high, which covers the span where both inputs
* are high, so every timed ramp starts from the rail. A single device keeps a floating
* stack node off x, which would otherwise share charge into x only when lead and lag
* fall together.
Xclamp x lead vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ x within 1 mV of vss well before lead falls

* OUTPUT
Xtrip_n xb x vss vss sg13_lv_nmos w=12u l=1u ng=2 $ 12 um2 for trip matching, sets most of C at x
Xtrip_p xb x vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 um2, trip near 0.45 V keeps the steer switches saturated
Xout_n out xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the phase buffer, 15 fF
Xout_p out xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice n for equal edges
Cx x vss 2f $ local wire
.ends dta13
