.subckt bbpd div ref early vdd vss
* as, ad, ps and pd are left at 0 so the kit computes them from w, l and ng

* REFERENCE PAIR
* Both inputs come from the same chain, so the pair crosses a fixed delay after ref.
* The second inverter centres the decision at tt (zero near -1.5 ps, a few ps of
* history dependence), because the sense amplifier keeps integrating its input
* for some tens of ps after the div edge.
Xcn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on ref
Xcp refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice n for equal edges
Xtn refd refb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ trimmed to centre the decision
Xtp refd refb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ twice n for equal edges

* STRONGARM SENSE AMPLIFIER
Xtail tail div vss vss sg13_lv_nmos w=4u l=0.13u ng=4 $ short evaluation, less integration after the edge
Xinp sidep refd tail vss sg13_lv_nmos w=2u l=0.13u ng=2 $ input pair, full-swing inputs so minimum L
Xinn siden refb tail vss sg13_lv_nmos w=2u l=0.13u ng=2 $ input pair, full-swing inputs so minimum L
Xlnp outp outn sidep vss sg13_lv_nmos w=1u l=0.13u ng=1 $ regenerative pair
Xlnn outn outp siden vss sg13_lv_nmos w=1u l=0.13u ng=1 $ regenerative pair
Xlpp outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regenerative pair
Xlpn outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regenerative pair
* The input that loses after the edge turns off one side of the pair, so the
* low output keeps its path to the tail through this always-on bridge.
Xbridge sidep vdd siden vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small so it barely dilutes the input
Xrp outp div vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge while div is low
Xrn outn div vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ precharge while div is low
Xrsp sidep div vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the last decision from the pair
Xrsn siden div vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ clears the last decision from the pair

* SR LATCH
* outp falls when ref was high at the div edge, outn when it was low.
Xlatn1 late outp latna vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xlatn2 latna early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xlatp1 late outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal load on both sides
Xlatp2 late early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal load on both sides
Xearn1 early outn earna vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xearn2 earna late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
Xearp1 early outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal load on both sides
Xearp2 early late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, equal load on both sides
.ends
