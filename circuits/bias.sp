.subckt bias en iref vdd vss

* ENABLE
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ holds the PMOS gates at vdd while disabled
xclear nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* BETA MULTIPLIER
* rsil's +3100 ppm/K against the falling mobility sets the temperature slope of the current.
xm1 nb nb vss vss sg13_lv_nmos w=2u l=1u  $ strong inversion, so the current goes as 1/(mobility R^2)
xm2 pb nb ns vss sg13_lv_nmos w=16u l=1u  $ 8x m1 for a large Vgs difference across r1
xr1 ns vss vss rsil w=0.5u l=735u b=0  $ 10.3 kOhm for 20 uA at typical
xm3 pb pb vdd vdd sg13_lv_pmos w=4u l=1u  $ long L for matching with m4 and m5
xm4 nb pb vdd vdd sg13_lv_pmos w=4u l=1u

* OUTPUT
xm5 iref pb vdd vdd sg13_lv_pmos w=4u l=1u  $ 1:1 copy of the core current

* START-UP
* st is high only while enabled and nb is still near vss, then the kick device pulls pb low once.
* The weak PMOS stack keeps st low with nb at its normal 0.4 to 0.5 V.
xsp1 sx enb vdd vdd sg13_lv_pmos w=0.15u l=2u  $ weak pull-up, low trip point
xsp2 st nb sx vdd sg13_lv_pmos w=0.15u l=2u
xsn1 st nb vss vss sg13_lv_nmos w=1u l=0.13u
xsn2 st enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkick pb st vss vss sg13_lv_nmos w=0.3u l=0.5u  $ small, so a stuck st only adds current
.ends
