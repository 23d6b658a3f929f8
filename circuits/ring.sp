.subckt ring ictl rst d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd vss

* BIAS MIRRORS
* starving ratio 24/11.5, so each starving device carries 2.09 x ictl
xdiode ictl ictl vdd vdd sg13_lv_pmos w=11.5u l=0.5u ng=2  $ L = 4x min for flicker, wide for a fast ictl
xnleg vbn ictl vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2  $ half a starving PMOS
xndiode vbn vbn vss vss sg13_lv_nmos w=4.5u l=0.5u  $ half a starving NMOS
xcopy icopy ictl vdd vdd sg13_lv_pmos w=11u l=0.5u ng=2  $ icopy near 50 uA at 200 MHz

* STAGE 1
xspa1 vpa1 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3  $ starving, long for flicker and matching
xipa1 a1 b4 vpa1 vdd sg13_lv_pmos w=24u l=0.13u ng=3  $ large gate sets node charge, starving dominates
xina1 a1 b4 vna1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsna1 vna1 vbn vss vss sg13_lv_nmos w=9u l=0.5u  $ starving, long for flicker and matching
xxpa1 a1 b1 vpa1 vdd sg13_lv_pmos w=0.9u l=0.5u  $ weak cross-coupling, 4 % of the main width at 4x its L
xxna1 a1 b1 vna1 vss sg13_lv_nmos w=0.45u l=0.5u
xspb1 vpb1 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipb1 b1 a4 vpb1 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xinb1 b1 a4 vnb1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsnb1 vnb1 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpb1 b1 a1 vpb1 vdd sg13_lv_pmos w=0.9u l=0.5u
xxnb1 b1 a1 vnb1 vss sg13_lv_nmos w=0.45u l=0.5u

* STAGE 2
xspa2 vpa2 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipa2 a2 a1 vpa2 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xina2 a2 a1 vna2 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsna2 vna2 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpa2 a2 b2 vpa2 vdd sg13_lv_pmos w=0.9u l=0.5u
xxna2 a2 b2 vna2 vss sg13_lv_nmos w=0.45u l=0.5u
xspb2 vpb2 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipb2 b2 b1 vpb2 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xinb2 b2 b1 vnb2 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsnb2 vnb2 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpb2 b2 a2 vpb2 vdd sg13_lv_pmos w=0.9u l=0.5u
xxnb2 b2 a2 vnb2 vss sg13_lv_nmos w=0.45u l=0.5u

* STAGE 3
xspa3 vpa3 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipa3 a3 a2 vpa3 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xina3 a3 a2 vna3 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsna3 vna3 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpa3 a3 b3 vpa3 vdd sg13_lv_pmos w=0.9u l=0.5u
xxna3 a3 b3 vna3 vss sg13_lv_nmos w=0.45u l=0.5u
xspb3 vpb3 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipb3 b3 b2 vpb3 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xinb3 b3 b2 vnb3 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsnb3 vnb3 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpb3 b3 a3 vpb3 vdd sg13_lv_pmos w=0.9u l=0.5u
xxnb3 b3 a3 vnb3 vss sg13_lv_nmos w=0.45u l=0.5u

* STAGE 4
xspa4 vpa4 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipa4 a4 a3 vpa4 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xina4 a4 a3 vna4 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsna4 vna4 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpa4 a4 b4 vpa4 vdd sg13_lv_pmos w=0.9u l=0.5u
xxna4 a4 b4 vna4 vss sg13_lv_nmos w=0.45u l=0.5u
xspb4 vpb4 ictl vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3
xipb4 b4 b3 vpb4 vdd sg13_lv_pmos w=24u l=0.13u ng=3
xinb4 b4 b3 vnb4 vss sg13_lv_nmos w=12u l=0.13u ng=2
xsnb4 vnb4 vbn vss vss sg13_lv_nmos w=9u l=0.5u
xxpb4 b4 a4 vpb4 vdd sg13_lv_pmos w=0.9u l=0.5u
xxnb4 b4 a4 vnb4 vss sg13_lv_nmos w=0.45u l=0.5u

* RESET
* a1 is pulled low and b1 high, which leaves every other stage in its differential state
xrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xholda a1 rst vss vss sg13_lv_nmos w=4u l=0.13u  $ overrides a starved driver
xholdb b1 rstb vdd vdd sg13_lv_pmos w=8u l=0.13u

* OUTPUT BUFFERS
xbpd0 d0b a1 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ small input load on the ring node
xbnd0 d0b a1 vss vss sg13_lv_nmos w=1u l=0.13u
xopd0 d0 d0b vdd vdd sg13_lv_pmos w=4u l=0.13u  $ drives 10 to 15 fF
xond0 d0 d0b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd45 d45b b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd45 d45b b2 vss vss sg13_lv_nmos w=1u l=0.13u
xopd45 d45 d45b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond45 d45 d45b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd90 d90b a3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd90 d90b a3 vss vss sg13_lv_nmos w=1u l=0.13u
xopd90 d90 d90b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond90 d90 d90b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd135 d135b b4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd135 d135b b4 vss vss sg13_lv_nmos w=1u l=0.13u
xopd135 d135 d135b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond135 d135 d135b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd180 d180b b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd180 d180b b1 vss vss sg13_lv_nmos w=1u l=0.13u
xopd180 d180 d180b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond180 d180 d180b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd225 d225b a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd225 d225b a2 vss vss sg13_lv_nmos w=1u l=0.13u
xopd225 d225 d225b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond225 d225 d225b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd270 d270b b3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd270 d270b b3 vss vss sg13_lv_nmos w=1u l=0.13u
xopd270 d270 d270b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond270 d270 d270b vss vss sg13_lv_nmos w=2u l=0.13u
xbpd315 d315b a4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnd315 d315b a4 vss vss sg13_lv_nmos w=1u l=0.13u
xopd315 d315 d315b vdd vdd sg13_lv_pmos w=4u l=0.13u
xond315 d315 d315b vss vss sg13_lv_nmos w=2u l=0.13u
.ends
