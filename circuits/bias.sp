.subckt bias en iref vdd vss

* ENABLE
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ holds the PMOS gates at vdd while disabled
xirefoff iref enb vss vss sg13_lv_nmos w=0.3u l=1u  $ holds the DAC references off while disabled

* REFERENCE
* The core current is the PMOS diode's headroom, vdd less its Vsg, across r1 and r2. At a fixed
* current the ring slows by 5 to 11 % for 60 mV of supply, because its nodes swing rail to rail,
* and the headroom current rises by about 10 %, so the ring at fixed codes is flat or rising
* with supply. Vsg falls when hot, and rsil's +3100 ppm/K takes up that rise against rppd's
* +170 ppm/K, so the share of rsil sets the temperature slope.
xm3 pb pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4  $ W/L of 6, 96 um2 for flicker, about 20 uA
xr1 pb nr vss rsil w=2u l=1657u b=0  $ 5.8 kOhm, a fifth of the resistance, sets the temperature slope
xr2 nr nsw vss rppd w=2u l=178u b=0  $ 23.2 kOhm, sets 20 uA at typical
xsw nsw en vss vss sg13_lv_nmos w=4u l=0.13u  $ about 160 Ohm on, cuts the resistor current while disabled

* OUTPUT
* Four copies of the core current feed the band DAC's 84-finger diode, which keeps the diode's
* current density, and so iref and the fine DAC's scale, where they were with 21 fingers.
xm5a iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
xm5b iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
xm5c iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
xm5d iref pb vdd vdd sg13_lv_pmos w=24u l=4u ng=4
.ends
