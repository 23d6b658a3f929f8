.subckt dac_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 ictl vdd vss

* REFERENCE FROM ICTL
* The copy takes under 1 % of the ring's ictl diode current, so the fine current scales with the band.
* Loop gain stays near 0.1 at full code.
xcopy ref ictl vdd vdd sg13_lv_pmos w=0.15u l=2.2u  $ narrow and long for a small ratio, sets the span
xref ref ref vss vss sg13_lv_nmos w=9.6u l=1u ng=32  $ 0.3/1 um fingers, one finger is 16 LSB

* THERMOMETER SEGMENTS
* One segment is 256 LSB. fine11..fine8 are decoded by the series and parallel switches above
* each sink, so segment k conducts exactly when the upper code is k or more.
xseg1 s1 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16  $ 16 fingers, same finger as the reference
xseg2 s2 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg3 s3 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg4 s4 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg5 s5 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg6 s6 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg7 s7 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg8 h ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg9 s9 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg10 s10 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg11 s11 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg12 s12 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg13 s13 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg14 s14 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16
xseg15 s15 ref vss vss sg13_lv_nmos w=4.8u l=1u ng=16

* DECODE, SEGMENTS 1 TO 7
* fine11 bypasses every switch of this group, so all seven conduct when it is high.
xt1a ictl fine11 s1 vss sg13_lv_nmos w=0.3u l=0.13u  $ switches carry under 4 uA
xt1b ictl fine10 s1 vss sg13_lv_nmos w=0.3u l=0.13u
xt1c ictl fine9 s1 vss sg13_lv_nmos w=0.3u l=0.13u
xt1d ictl fine8 s1 vss sg13_lv_nmos w=0.3u l=0.13u
xt2a ictl fine11 s2 vss sg13_lv_nmos w=0.3u l=0.13u
xt2b ictl fine10 s2 vss sg13_lv_nmos w=0.3u l=0.13u
xt2c ictl fine9 s2 vss sg13_lv_nmos w=0.3u l=0.13u
xt3a ictl fine11 s3 vss sg13_lv_nmos w=0.3u l=0.13u
xt3b ictl fine10 s3 vss sg13_lv_nmos w=0.3u l=0.13u
xt3c ictl fine9 t3 vss sg13_lv_nmos w=0.3u l=0.13u
xt3d t3 fine8 s3 vss sg13_lv_nmos w=0.3u l=0.13u
xt4a ictl fine11 s4 vss sg13_lv_nmos w=0.3u l=0.13u
xt4b ictl fine10 s4 vss sg13_lv_nmos w=0.3u l=0.13u
xt5a s4 fine11 s5 vss sg13_lv_nmos w=0.3u l=0.13u
xt5b s4 fine9 s5 vss sg13_lv_nmos w=0.3u l=0.13u
xt5c s4 fine8 s5 vss sg13_lv_nmos w=0.3u l=0.13u
xt6a s4 fine11 s6 vss sg13_lv_nmos w=0.3u l=0.13u
xt6b s4 fine9 s6 vss sg13_lv_nmos w=0.3u l=0.13u
xt7a s6 fine11 s7 vss sg13_lv_nmos w=0.3u l=0.13u
xt7b s6 fine8 s7 vss sg13_lv_nmos w=0.3u l=0.13u

* DECODE, SEGMENTS 8 TO 15
xt8 ictl fine11 h vss sg13_lv_nmos w=0.6u l=0.13u  $ carries up to eight segments
xt9a h fine10 s9 vss sg13_lv_nmos w=0.3u l=0.13u
xt9b h fine9 s9 vss sg13_lv_nmos w=0.3u l=0.13u
xt9c h fine8 s9 vss sg13_lv_nmos w=0.3u l=0.13u
xt10a h fine10 s10 vss sg13_lv_nmos w=0.3u l=0.13u
xt10b h fine9 s10 vss sg13_lv_nmos w=0.3u l=0.13u
xt11a h fine10 s11 vss sg13_lv_nmos w=0.3u l=0.13u
xt11b h fine9 t11 vss sg13_lv_nmos w=0.3u l=0.13u
xt11c t11 fine8 s11 vss sg13_lv_nmos w=0.3u l=0.13u
xt12 h fine10 s12 vss sg13_lv_nmos w=0.3u l=0.13u
xt13a s12 fine9 s13 vss sg13_lv_nmos w=0.3u l=0.13u
xt13b s12 fine8 s13 vss sg13_lv_nmos w=0.3u l=0.13u
xt14 s12 fine9 s14 vss sg13_lv_nmos w=0.3u l=0.13u
xt15 s14 fine8 s15 vss sg13_lv_nmos w=0.3u l=0.13u

* BINARY BITS 4 TO 7
xbit4 n4 ref vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ 16 LSB a finger
xbit5 n5 ref vss vss sg13_lv_nmos w=0.6u l=1u ng=2
xbit6 n6 ref vss vss sg13_lv_nmos w=1.2u l=1u ng=4
xbit7 n7 ref vss vss sg13_lv_nmos w=2.4u l=1u ng=8
xon4 ictl fine4 n4 vss sg13_lv_nmos w=0.3u l=0.13u
xon5 ictl fine5 n5 vss sg13_lv_nmos w=0.3u l=0.13u
xon6 ictl fine6 n6 vss sg13_lv_nmos w=0.3u l=0.13u
xon7 ictl fine7 n7 vss sg13_lv_nmos w=0.3u l=0.13u

* LSB REFERENCE
* One reference finger is turned around through a PMOS mirror into a 16-finger diode,
* which gives 1 LSB a finger for the lowest four bits.
xtap lsbp ref vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ 16 LSB
xlsbp lsbp lsbp vdd vdd sg13_lv_pmos w=0.3u l=1u  $ 1:1 turnaround
xlsbc lsb lsbp vdd vdd sg13_lv_pmos w=0.3u l=1u
xlsb lsb lsb vss vss sg13_lv_nmos w=4.8u l=1u ng=16  $ 16 fingers, 1 LSB each

* BINARY BITS 0 TO 3
xbit0 n0 lsb vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xbit1 n1 lsb vss vss sg13_lv_nmos w=0.6u l=1u ng=2
xbit2 n2 lsb vss vss sg13_lv_nmos w=1.2u l=1u ng=4
xbit3 n3 lsb vss vss sg13_lv_nmos w=2.4u l=1u ng=8
xon0 ictl fine0 n0 vss sg13_lv_nmos w=0.3u l=0.13u
xon1 ictl fine1 n1 vss sg13_lv_nmos w=0.3u l=0.13u
xon2 ictl fine2 n2 vss sg13_lv_nmos w=0.3u l=0.13u
xon3 ictl fine3 n3 vss sg13_lv_nmos w=0.3u l=0.13u
.ends
