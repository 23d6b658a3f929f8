.subckt pulse in pulse_b delayed vdd vss

* DELAY
* The narrow, slightly long nmos sets the pulse width.
xpd delayed in vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ restores delayed well before the next rising edge
xnd delayed in vss vss sg13_lv_nmos w=0.3u l=0.25u  $ about 160 ps at typical, 120 ps fast, 260 ps slow

* EDGE NAND
xpa pulse_b in vdd vdd sg13_lv_pmos w=1u l=0.13u  $ pulse end only
xpb pulse_b delayed vdd vdd sg13_lv_pmos w=1u l=0.13u  $ pulse end only
xna pulse_b in stack vss sg13_lv_nmos w=4u l=0.13u  $ wide stack, so the falling edge barely sees the fan-out
xnb stack delayed vss vss sg13_lv_nmos w=4u l=0.13u

.ends pulse
