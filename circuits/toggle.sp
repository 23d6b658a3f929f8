.subckt toggle clock d state vdd vss

* A static master-slave flop. d is the output that state drives through its inverter, so
* state inverts on every rising edge of clock.

* CLOCK
xpc clock_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u  $ local, so the mux drives only its own clock inverter
xnc clock_b clock vss vss sg13_lv_nmos w=0.5u l=0.13u

* MASTER, open while clock is low
xnm d clock_b master vss sg13_lv_nmos w=1u l=0.13u  $ transmission gate, the output drives it
xpm d clock master vdd sg13_lv_pmos w=1u l=0.13u
xpmi master_b master vdd vdd sg13_lv_pmos w=2u l=0.13u  $ writes the slave, 2 um so the slave rises as fast as it falls
xnmi master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u
xpmk master master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper, the write wins
xnmk master master_b vss vss sg13_lv_nmos w=0.15u l=0.5u

* SLAVE, open while clock is high
xns master_b clock slave vss sg13_lv_nmos w=1u l=0.13u  $ transmission gate, wins against the keeper
xps master_b clock_b slave vdd sg13_lv_pmos w=1u l=0.13u
xpsi state slave vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives the output inverter, about 25 fF
xnsi state slave vss vss sg13_lv_nmos w=3u l=0.13u  $ as strong as the pmos, so both output edges follow the clock alike
xpsk slave state vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper
xnsk slave state vss vss sg13_lv_nmos w=0.15u l=0.5u

.ends toggle
