.subckt sel_latch d load load_b rst q q_b vdd vss

* WRITE AND CLEAR
xnw d load q vss sg13_lv_nmos w=0.6u l=0.13u  $ transmission gate, an nmos alone writes a high only to about 0.5 V
xpw d load_b q vdd sg13_lv_pmos w=0.6u l=0.13u  $ q carries up to two mux gates, so the write must be quick
xnr q rst vss vss sg13_lv_nmos w=0.6u l=0.13u  $ wins against the keeper, rst and load are never high together in use

* STORE
xpf q_b q vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ up to three mux gates
xnf q_b q vss vss sg13_lv_nmos w=0.3u l=0.13u
xpk q q_b vdd vdd sg13_lv_pmos w=0.15u l=1u  $ weak keeper, long l so the write wins
xnk q q_b vss vss sg13_lv_nmos w=0.15u l=1u

.ends sel_latch
