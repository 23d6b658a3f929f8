.subckt sync_flop d clock q q_b vdd vss

* Captures on the falling edge of clock.

* CLOCK
xpc clock_b clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ one inverter and two pass gates
xnc clock_b clock vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd clock_d clock_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ two pass gates
xnd clock_d clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* MASTER
xnm d clock_d master vss sg13_lv_nmos w=0.3u l=0.13u  $ one gate and the keeper
xpm d clock_b master vdd sg13_lv_pmos w=0.3u l=0.13u
xpi master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ drives the slave pass
xni master_b master vss vss sg13_lv_nmos w=0.3u l=0.13u
xpk master master_b vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak keeper, long l so the pass wins
xnk master master_b vss vss sg13_lv_nmos w=0.15u l=1u

* SLAVE
xns master_b clock_b q_b vss sg13_lv_nmos w=0.3u l=0.13u  $ overdrives the keeper
xps master_b clock_d q_b vdd sg13_lv_pmos w=0.3u l=0.13u
xpo q q_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ next flop and the change detector
xno q q_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpl q_b q vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak keeper
xnl q_b q vss vss sg13_lv_nmos w=0.15u l=1u

.ends sync_flop
