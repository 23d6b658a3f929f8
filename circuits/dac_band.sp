.subckt dac_band band0 band1 band2 band3 band4 iref bref ictl vdd vss

* REFERENCE
* Every sink is built from the diode's own 0.5/2 um finger, so one band step is 1/22 of band 0 (4.5 %).
xdiode iref iref vss vss sg13_lv_nmos w=42u l=2u ng=84  $ 84 fingers at four core currents, for flicker

* BAND 0 CURRENT
* I0 is about 0.28 of iref. It puts 150 MHz near the middle of band 6 at fast and 200 MHz
* near the middle of band 23 at slow.
xbase nbase bref vss vss sg13_lv_nmos w=11u l=2u ng=22  $ 22 fingers, one band step is one finger
xbaseon ictl vdd nbase vss sg13_lv_nmos w=4u l=0.13u  $ always on, matches the switched legs

* BINARY STEPS
xsink0 n0 bref vss vss sg13_lv_nmos w=0.5u l=2u ng=1  $ one finger per step
xsink1 n1 bref vss vss sg13_lv_nmos w=1u l=2u ng=2
xsink2 n2 bref vss vss sg13_lv_nmos w=2u l=2u ng=4
xsink3 n3 bref vss vss sg13_lv_nmos w=4u l=2u ng=8
xsink4 n4 bref vss vss sg13_lv_nmos w=8u l=2u ng=16
xswitch0 ictl band0 n0 vss sg13_lv_nmos w=0.5u l=0.13u  $ switches scaled so each drops a few mV
xswitch1 ictl band1 n1 vss sg13_lv_nmos w=0.5u l=0.13u
xswitch2 ictl band2 n2 vss sg13_lv_nmos w=1u l=0.13u
xswitch3 ictl band3 n3 vss sg13_lv_nmos w=2u l=0.13u
xswitch4 ictl band4 n4 vss sg13_lv_nmos w=4u l=0.13u
.ends
