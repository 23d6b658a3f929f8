.subckt toggle clock bit0 bit1 bit2 state vdd vss

* A static master-slave flop whose input is the inverse of the output it drives, so state
* inverts on every rising edge of clock. With code 0 the input is held high, so the
* output falls on its next edge and stays low.

* INPUT
* d = not (state and code > 0)
xna d state stack vss sg13_lv_nmos w=0.6u l=0.13u
xnb0 stack bit0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnb1 stack bit1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnb2 stack bit2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa d state vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb0 d bit0 upper1 vdd sg13_lv_pmos w=0.6u l=0.13u
xpb1 upper1 bit1 upper2 vdd sg13_lv_pmos w=0.6u l=0.13u
xpb2 upper2 bit2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* CLOCK
xpc clock_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u  $ local, so the mux drives only its own clock inverter
xnc clock_b clock vss vss sg13_lv_nmos w=0.5u l=0.13u

* MASTER, open while clock is low
xnm d clock_b master vss sg13_lv_nmos w=1u l=0.13u
xpm d clock master vdd sg13_lv_pmos w=1u l=0.13u
xpmi master_b master vdd vdd sg13_lv_pmos w=2u l=0.13u  $ writes the slave
xnmi master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u
xpmk master master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper, the write wins
xnmk master master_b vss vss sg13_lv_nmos w=0.15u l=0.5u

* SLAVE, open while clock is high
xns master_b clock slave vss sg13_lv_nmos w=1u l=0.13u
xps master_b clock_b slave vdd sg13_lv_pmos w=1u l=0.13u
xpsi state slave vdd vdd sg13_lv_pmos w=3u l=0.13u  $ drives the output inverter, about 25 fF
xnsi state slave vss vss sg13_lv_nmos w=3u l=0.13u
xpsk slave state vdd vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper
xnsk slave state vss vss sg13_lv_nmos w=0.15u l=0.5u

.ends toggle
