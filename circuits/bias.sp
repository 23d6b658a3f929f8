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
* Four times the first cut's gate area takes 6 dB off the core's flicker. Sixteen times stretched
* the start-up to several us, because the regeneration crawls through the large gate charge.
xm1 nb nb vss vss sg13_lv_nmos w=2u l=4u  $ long, so the pair stays in strong inversion, 8 um2 for flicker
xm2a pb nb ns vss sg13_lv_nmos w=2u l=4u  $ eight copies of m1 set the Vgs difference across r1
xm2b pb nb ns vss sg13_lv_nmos w=2u l=4u
xm2c pb nb ns vss sg13_lv_nmos w=2u l=4u
xm2d pb nb ns vss sg13_lv_nmos w=2u l=4u
xm2e pb nb ns vss sg13_lv_nmos w=2u l=4u
xm2f pb nb ns vss sg13_lv_nmos w=2u l=4u
xm2g pb nb ns vss sg13_lv_nmos w=2u l=4u
xm2h pb nb ns vss sg13_lv_nmos w=2u l=4u
xr1 ns vss vss rsil w=2u l=3563u b=0  $ 12.7 kOhm, sets 20 uA at typical with rp, wide for flicker
xrp nb vss vss rhigh w=2u l=282u b=0  $ 188 kOhm, draws about 3 uA, its share sets the curvature
xm3 pb pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4  $ W/L of 6 for a low Vsg at 1.14 V, 96 um2 for flicker
xm4 nb pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4

* OUTPUT
* Four copies of the core current feed the band DAC's 84-finger diode, which keeps the diode's
* current density, and so iref and the fine DAC's scale, where they were with 21 fingers.
xm5a iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
xm5b iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
xm5c iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
xm5d iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4

* START-UP
* A half-size copy of the core current into rdet holds sd near vdd in operation. Below about a
* third of the normal current sd falls, st goes to a full-swing high and the kick device pulls
* pb low. The old detector on nb let st sag to about 0.4 V at the slow cold corner, which left
* the core stuck at a few uA with the kick half on up to a 0.77 V supply.
xdet sd pb vdd vdd sg13_lv_pmos w=12u l=4u ng=2  $ half of m3
xrdet sd vss vss rhigh w=1u l=147u b=0  $ 200 kOhm, trips near 6 uA of core current at 1.14 V
xsp1 sx enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp2 st sd sx vdd sg13_lv_pmos w=0.5u l=0.13u
xsn1 st sd vss vss sg13_lv_nmos w=0.3u l=0.13u
xsn2 st enb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ no kick while disabled
xkick pb st vss vss sg13_lv_nmos w=0.3u l=0.5u  $ small, so a stuck st only adds current
.ends
