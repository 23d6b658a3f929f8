.subckt flop d clk clkb rst rstb q qb vdd vss
* as, ad, ps and pd are left at 0 so the kit computes them from w, l and ng

* MASTER, TRANSPARENT WHILE CLK IS LOW
Xmn d clkb master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pass gate, writes over the keeper
Xmp d clk master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ pass gate, full high level
Xmfn masterb master vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the slave pass gate
Xmfp masterb master vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ drives the slave pass gate
Xmkn master masterb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak keeper, long L because short n devices beat the pass gate
Xmkp master masterb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak keeper
Xmr master rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset, overrides the keeper

* SLAVE, TRANSPARENT WHILE CLK IS HIGH
Xsn masterb clk qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pass gate, writes over the keeper
Xsp masterb clkb qb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ pass gate, full high level
Xsfn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ q feeds the next-state gates and the capture register
Xsfp q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice n for equal edges
Xskn qb q vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak keeper, long L because short n devices beat the pass gate
Xskp qb q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak keeper
Xsr qb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ reset, overrides the keeper
.ends
