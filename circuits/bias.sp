.subckt bias en iref vdd vss

* ENABLE
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ holds the PMOS gates at vdd while disabled
xclear nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* BETA MULTIPLIER
xm1 nb nb vss vss sg13_lv_nmos w=2u l=1u  $ long L for output resistance and matching
xm2 pb nb ns vss sg13_lv_nmos w=8u l=1u  $ 4x m1 sets the Vgs difference across r1
xr1 ns vss vss rppd w=1u l=27u b=0  $ about 20 uA at typical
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
