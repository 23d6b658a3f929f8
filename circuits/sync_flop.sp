.subckt sync_flop d clock q_b vdd vss

* Captures on the falling edge of clock and gives the inverse of d. The clock runs with the
* phases, so the nodes that float between edges hold for one ring period at most.

* INPUT STAGE
xpa first d vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ one gate load on req or the flop before
xna first d inner1 vss sg13_lv_nmos w=0.3u l=0.13u
xnc inner1 clock vss vss sg13_lv_nmos w=0.3u l=0.13u  $ open while clock is high

* EVALUATE
xnd second clock vss vss sg13_lv_nmos w=0.3u l=0.13u  $ clears second while clock is high
xpe inner2 clock vdd vdd sg13_lv_pmos w=1u l=0.13u  $ two in series into the output stage
xpf second first inner2 vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT STAGE
xng q_b second vss vss sg13_lv_nmos w=0.6u l=0.13u  $ drives the next flop and the change detector within 100 ps
xpi inner3 second vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ clock device at q_b, so q_b does not couple into the floating second
xph q_b clock inner3 vdd sg13_lv_pmos w=1.2u l=0.13u

.ends sync_flop
