.subckt toggle gated_b0 gated_b1 gated_b2 gated_b3 hold_a hold_b rst q vdd vss

* CLOCK OR
xpc0 clock gated_b0 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ one pmos per sequence carries the rising edge
xpc1 clock gated_b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpc2 clock gated_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpc3 clock gated_b3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xncw clock vdd vss vss sg13_lv_nmos w=0.3u l=0.3u  $ weak pull-down, every sequence sees the same node
xpcb clock_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u  $ one inverter and two pass gates
xncb clock_b clock vss vss sg13_lv_nmos w=0.5u l=0.13u
xpcd clock_d clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u  $ two pass gates
xncd clock_d clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* NEXT STATE
* d = not(q or (hold_a and hold_b)), so a held output is clocked low once and stays low.
xpd0 dpull q vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ settles within the low time of the clock
xpd1 d hold_a dpull vdd sg13_lv_pmos w=0.6u l=0.13u
xpd2 d hold_b dpull vdd sg13_lv_pmos w=0.6u l=0.13u
xnd0 d q vss vss sg13_lv_nmos w=0.3u l=0.13u
xnd1 d hold_a dhold vss sg13_lv_nmos w=0.3u l=0.13u
xnd2 dhold hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* MASTER
* Both pass gates take clock_b and clock_d, which switch one inverter apart, so the master and
* the slave are never open together for longer than the two stages between them.
* The master is dynamic while the clock pulse is high, which is a few hundred ps at most.
xnm d clock_b master vss sg13_lv_nmos w=0.3u l=0.13u  $ one gate load
xpm d clock_d master vdd sg13_lv_pmos w=0.3u l=0.13u
xpi master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u  $ writes the slave within the shortest pulse
xni master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u

* SLAVE
xns master_b clock_d slave vss sg13_lv_nmos w=0.5u l=0.13u  $ overdrives the keeper
xps master_b clock_b slave vdd sg13_lv_pmos w=0.5u l=0.13u
xpq qpull rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ two in series, drives the output predriver
xpq2 q slave qpull vdd sg13_lv_pmos w=1.2u l=0.13u
xnq q slave vss vss sg13_lv_nmos w=0.6u l=0.13u
xnr q rst vss vss sg13_lv_nmos w=0.3u l=0.13u  $ reset is static
xpk slave q vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak keeper, long l so the pass wins
xnk slave q vss vss sg13_lv_nmos w=0.15u l=1u

.ends toggle
