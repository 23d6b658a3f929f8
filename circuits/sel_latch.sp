.subckt sel_latch d load load_b rst q q_b vdd vss

* WRITE AND CLEAR
xnw d load q vss sg13_lv_nmos w=0.5u l=0.13u  $ overdrives the keeper at the slow corner
xpw d load_b q vdd sg13_lv_pmos w=0.5u l=0.13u  $ writes a full high, an nmos alone stopped below the trip point
xnr q rst vss vss sg13_lv_nmos w=1u l=0.13u  $ wins against the pass during a clear

* STORE
xpf q_b q vdd vdd sg13_lv_pmos w=1u l=0.13u  $ drives up to three decoder gates
xnf q_b q vss vss sg13_lv_nmos w=0.5u l=0.13u
xpk q q_b vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak keeper, long l so the write wins
xnk q q_b vss vss sg13_lv_nmos w=0.15u l=1u  $ weak keeper

.ends sel_latch
