.subckt bias en iref vdd vss

* ENABLE
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ holds the PMOS gates at vdd while disabled
xclear nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xirefoff iref enb vss vss sg13_lv_nmos w=0.3u l=1u  $ holds the DAC references off while disabled

* BETA MULTIPLIER
* The current is the sum of a beta-multiplier part, which rsil's +3100 ppm/K turns down as the
* mobility falls, and the part that rp draws from m1's Vgs, which falls faster when hot.
* Together they fall by about a fifth from -40 to 125 C against the ring's own rise at a fixed current.
xm1 nb nb vss vss sg13_lv_nmos w=1u l=2u  $ long, so the pair stays in strong inversion and matches
xm2a pb nb ns vss sg13_lv_nmos w=1u l=2u  $ eight copies of m1 set the Vgs difference across r1
xm2b pb nb ns vss sg13_lv_nmos w=1u l=2u
xm2c pb nb ns vss sg13_lv_nmos w=1u l=2u
xm2d pb nb ns vss sg13_lv_nmos w=1u l=2u
xm2e pb nb ns vss sg13_lv_nmos w=1u l=2u
xm2f pb nb ns vss sg13_lv_nmos w=1u l=2u
xm2g pb nb ns vss sg13_lv_nmos w=1u l=2u
xm2h pb nb ns vss sg13_lv_nmos w=1u l=2u
xr1 ns vss vss rsil w=0.5u l=904u b=0  $ 12.7 kOhm, sets 20 uA at typical with rp
xrp nb vss vss rhigh w=1u l=138u b=0  $ 188 kOhm, draws about 3 uA, its share sets the curvature
xm3 pb pb vdd vdd sg13_lv_pmos w=12u l=2u  $ wide and long for a low Vsg, which leaves m2 headroom at 1.14 V
xm4 nb pb vdd vdd sg13_lv_pmos w=12u l=2u

* OUTPUT
xm5 iref pb vdd vdd sg13_lv_pmos w=12u l=2u  $ 1:1 copy of the core current

* START-UP
* A half-size copy of the core current into rdet holds sd near vdd in operation. Below about a
* third of the normal current sd falls, st goes to a full-swing high and the kick device pulls
* pb low. The old detector on nb let st sag to about 0.4 V at the slow cold corner, which left
* the core stuck at a few uA with the kick half on up to a 0.77 V supply.
xdet sd pb vdd vdd sg13_lv_pmos w=6u l=2u  $ half of m3, long like it
xrdet sd vss vss rhigh w=1u l=147u b=0  $ 200 kOhm, trips near 6 uA of core current at 1.14 V
xsp1 sx enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp2 st sd sx vdd sg13_lv_pmos w=0.5u l=0.13u
xsn1 st sd vss vss sg13_lv_nmos w=0.3u l=0.13u
xsn2 st enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ no kick while disabled
xkick pb st vss vss sg13_lv_nmos w=0.3u l=0.5u  $ small, so a stuck st only adds current
.ends
